* Small model library in the layout of the kit's combined library, for the compact-form tests.
* Section tt is sound. Each other section breaks one rule that the compact form must refuse.

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include parameters.spice
.include devices.spice
.endl tt

.lib mismatch
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include parameters.spice
.include devices.spice
.endl mismatch

.lib twice
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include parameters.spice
.param sw_shift = 0.02
.include devices.spice
.endl twice

.lib noscale
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.param sw_shift = 0.01 sw_mm = 3e-3
.include devices.spice
.endl noscale

.lib lost
.param MC_MM_SWITCH=0
.include parameters.spice
.include nowhere.spice
.endl lost

.lib garbled
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include parameters.spice
.include garbled.spice
.endl garbled

* taprow test bench: input pin capacitance from the small-signal input current
* The pin is biased at vbias with a 1 V AC source. Minus the imaginary part of the source
* current at 1 MHz over 2 pi f is the pin's capacitance at that bias.
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.param vbias=0

Vdd vdd 0 ${vdd}
Vpin pin 0 dc 'vbias' ac 1
${side_sources}
${instance}
${loads}

.control
ac lin 3 0.5e6 1.5e6
let pin_capacitance = -imag(i(Vpin)) / (2 * 3.141592653589793 * 1e6)
meas ac capacitance find pin_capacitance at=1e6
.endc
.end

* scale and corner parameters
.option scale=1.0u

.param
+ sw_shift = {0.005*2} ; shift of every threshold
+ sw_mm = 3e-3

* taprow test bench: a 1 V step into R and 1 pF, for runner tests that need no device models
.param r=1000
Vin in 0 pwl(0 0 1e-12 1)
R1 in out 'r'
C1 out 0 1e-12

.control
tran 1e-11 2e-9
meas tran level find v(out) at=1e-9
.endc
.end

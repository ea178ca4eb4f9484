* taprow wire step bench
* A 1 V step through the driver resistance rd into one line, loaded by cl at its far end.
* Fields: ladder (the line's subcircuit, named line), and step, stop and max_step of each point.
*
* The step rises in rise seconds, which the runner sets far below the line's delay, and each
* time is measured from the step's midpoint. A driver of 0 ohm is taken by ngspice as 1e-12 ohm.
.param rd=0 cl=0 rline=1 cline=1e-12 rise=1e-18
$ladder
Vstep IN 0 pwl(0 0 {rise} 1)
Rdriver IN NEAR {rd}
Xline NEAR FAR line
Cload FAR 0 {cl}

.control
* block step
tran $step $stop 0 $max_step
meas tran t20 when v(far)=0.2 rise=1
meas tran t50 when v(far)=0.5 rise=1
meas tran t80 when v(far)=0.8 rise=1
.endc
.end

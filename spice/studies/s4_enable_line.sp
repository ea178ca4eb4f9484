S4 enable line across 256 rows, with and without wire RC
* The per-unit values are assumed until a strip of these lines is extracted.
* Resistance is metal 1 at the 125 mohm a square of the kit's Magic technology
* file, 0.14 um wide. Capacitance is the case's 0.2 fF/um. One segment a row at
* the case's 2.5 um pitch makes the line 640 um long.
.param sheet=0.125 width=0.14 pitch=2.5 cunit=0.2f
.param rsegment={sheet/width*pitch} csegment={cunit*pitch}

* one row of line
.subckt segment a b
R1 a b {rsegment}
C1 b 0 {csegment}
.ends

* four, sixteen, sixty-four and 256 rows
.subckt segment4 a b
X1 a n1 segment
X2 n1 n2 segment
X3 n2 n3 segment
X4 n3 b segment
.ends
.subckt segment16 a b
X1 a n1 segment4
X2 n1 n2 segment4
X3 n2 n3 segment4
X4 n3 b segment4
.ends
.subckt segment64 a b
X1 a n1 segment16
X2 n1 n2 segment16
X3 n2 n3 segment16
X4 n3 b segment16
.ends
.subckt segment256 a b
X1 a n1 segment64
X2 n1 n2 segment64
X3 n2 n3 segment64
X4 n3 b segment64
.ends

* step input
Vstep step 0 pwl(0 0 10p 0 11p 1.8)

* 500 ohm driver into the distributed line
Rdriver_line step near {500}
Xline near far segment256

* 500 ohm driver into the same capacitance lumped, as the plan's netlist has it
Rdriver_lumped step lumped {500}
Clumped lumped 0 {256*csegment}

.control
tran 0.1p 1n
meas tran delay_far trig v(step) val=0.9 rise=1 targ v(far) val=0.9 rise=1
meas tran delay_near trig v(step) val=0.9 rise=1 targ v(near) val=0.9 rise=1
meas tran delay_lumped trig v(step) val=0.9 rise=1 targ v(lumped) val=0.9 rise=1
.endc
.end

* taprow wordline driver into the bare line
* The wordline inverter of one row, with its input Y played back from the Y wave of a macro bench run,
* and its output WLD into the bare extracted wordline, whose C is linear, up to its far end FAR.
* Fields: options, cards, devices, source, ladder, vdd, temp, half, and step and stop of each point.
*
* The devices are the inverter's two lines of the compact macro netlist with their nodes named Y and
* WLD, and the cards are the netlist's own. The source holds its last value after the played window.
${options}
${cards}
.temp ${temp}

Vsupply VPWR 0 ${vdd}
Vground VGND 0 0
Vwell VPB 0 ${vdd}
Vsubstrate VNB 0 0

${source}
${devices}
${ladder}
Xline WLD FAR line

.control
* block drive
tran ${step} ${stop}
meas tran t_in when v(y)=${half} fall=1
meas tran t_out when v(far)=${half} rise=1
.endc
.end

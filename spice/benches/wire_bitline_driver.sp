* taprow bitline driver into the bare line
* One bitcell of the far row and its column's periphery on BL, with the cell's WL and the precharge
* clock PCH played back from the waves of a macro bench run. The cell's access drain BLC runs through
* the contact resistor to its own node NEAR, which carries the wire C and coupling of the cell's unit,
* and from there the bare extracted bitline of the other rows, whose C is linear, runs to row 0's end BL
* at the periphery.
* Fields: options, cards, cell, periphery, source, precharge, contact, cell_c, ladder, vdd, temp,
* stored_q, stored_qb, half, and step and stop of each point.
*
* The devices are the lines of the compact macro netlist with their nodes named WL, BLC, BLBC, Q and QB
* in the cell and BL, BLB, PCH and SBL in the periphery, and the cards are the netlist's own. The
* keeper's gate is the sense output SBL, and BLB is held at VDD. The precharge and equaliser pfets take
* the played PCH, whose rise lifts BL above VDD through their overlap as in the macro. Each source holds
* its last value after the played window.
${options}
${cards}
.temp ${temp}

Vsupply VPWR 0 ${vdd}
Vground VGND 0 0
Vwell VPB 0 ${vdd}
Vsubstrate VNB 0 0
Vcomplement BLB 0 ${vdd}
Vcomplement_drain BLBC 0 ${vdd}

${source}
${precharge}
${cell}
Rcontact BLC NEAR ${contact}
Ccell NEAR 0 ${cell_c}
${ladder}
Xline NEAR BL line
${periphery}

* stored bit as the bench's pattern holds it, and BL precharged
.ic v(q)=${stored_q} v(qb)=${stored_qb} v(near)=${vdd} v(bl)=${vdd} v(sbl)=0

.control
* block drive
tran ${step} ${stop}
meas tran t_in when v(wl)=${half} rise=1
meas tran t_out when v(bl)=${half} fall=1
.endc
.end

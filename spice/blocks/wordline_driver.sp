* taprow wordline driver
* Two-half predecoder, one row gate a row, the enable driver chain, and the enable, return and predecode
* lines that run the array's height as one extracted RC segment a row.
* Fields: rows, address_bits, bus, couplings, wire, sizes. Rendered by taprow.macro.
*
* The predecoder and the enable driver stand at row 0's end. Row r's segment of a line runs from the
* node of row r - 1 (or the line's driver) to the node of row r. A predecode segment is tapped when the
* row's code uses the line and passing otherwise, and the two kinds carry their own extracted C.
.subckt wordline_driver {{ wrap(["CLKI", "ENR"] + pairs("AT", "AC", address_bits) + bits("WL", rows)
    + ["VPWR", "VGND", "VPB", "VNB"]) }}

* enable driver chain
{{ inverter("enable_first", "CLKI", "ENB", sizes.enable_first) }}
{{ inverter("enable_second", "ENB", "EN_drive", sizes.enable_second) }}
{% for line in bus %}

* predecoder {{ line.half }}, line {{ line.name }} for {{ line.code_text }}
{{ nand(line.name + "_gate", line.inputs, line.name + "_nand", sizes.predecode_gate) }}
{{ inverter(line.name + "_driver", line.name + "_nand", line.name + "_drive", sizes.predecode_driver) }}
{% endfor %}
{% for row in range(rows) %}

* row {{ row }}: enable and return segments
{{ resistor("en%d" % row, "EN_drive" if row == 0 else "EN_%d" % (row - 1), "EN_%d" % row, wire.en.r_unit) }}
{{ capacitor("en%d" % row, "EN_%d" % row, "VGND", wire.en.c_ground) }}
{{ resistor("en%d_stub" % row, "EN_%d" % row, "ENG%d" % row, wire.en.r_stub) }}
{{ resistor("enr%d" % row, "EN_%d" % (rows - 1) if row == rows - 1 else "ENR_%d" % (row + 1), "ENR_%d" % row, wire.enr.r_unit) }}
{{ capacitor("enr%d" % row, "ENR_%d" % row, "VGND", wire.enr.c_ground) }}
{{ capacitor("en%d_enr" % row, "EN_%d" % row, "ENR_%d" % row, wire.en_enr) }}

* row {{ row }}: predecode segments
{% for line in bus %}
{% set kind = "tapped" if row in line.rows else "passing" %}
{{ resistor("%s_%d" % (line.name, row), line.name + ("_drive" if row == 0 else "_%d" % (row - 1)), "%s_%d" % (line.name, row), wire[kind].r_unit) }}
{{ capacitor("%s_%d" % (line.name, row), "%s_%d" % (line.name, row), "VGND", wire[kind].c_ground) }}
{% if kind == "tapped" %}
{{ resistor("%s_%d_tap" % (line.name, row), "%s_%d" % (line.name, row), "%sG%d" % (line.half, row), wire.tapped.r_stub) }}
{% endif %}
{% endfor %}
{% for coupling in couplings[row] %}
{{ capacitor(coupling.name, coupling.net, coupling.other, coupling.value) }}
{% endfor %}

* row {{ row }}: row gate, EN next to the output, and the wordline inverter
{{ fet("Mrow%d_n1" % row, "N1_%d" % row, "PAG%d" % row, "VGND", "VNB", "n", 0.84, ad=0.147, pd=1.19, as_=0.2436, ps=2.26) }}
{{ fet("Mrow%d_n2" % row, "N2_%d" % row, "PBG%d" % row, "N1_%d" % row, "VNB", "n", 0.84, ad=0.147, pd=1.19, as_=0.147, ps=1.19) }}
{{ fet("Mrow%d_n3" % row, "Y%d" % row, "ENG%d" % row, "N2_%d" % row, "VNB", "n", 0.84, ad=0.2436, pd=2.26, as_=0.147, ps=1.19) }}
{{ fet("Mrow%d_p1" % row, "Y%d" % row, "PAG%d" % row, "VPWR", "VPB", "p", 0.84, ad=0.147, pd=1.19, as_=0.2436, ps=2.26) }}
{{ fet("Mrow%d_p2" % row, "Y%d" % row, "PBG%d" % row, "VPWR", "VPB", "p", 0.84, ad=0.147, pd=1.19, as_=0.147, ps=1.19) }}
{{ fet("Mrow%d_p3" % row, "Y%d" % row, "ENG%d" % row, "VPWR", "VPB", "p", 0.84, ad=0.2436, pd=2.26, as_=0.147, ps=1.19) }}
{{ fet("Mrow%d_n4" % row, "WLD%d" % row, "Y%d" % row, "VGND", "VNB", "n", 0.84, ad=0.2436, pd=2.26, as_=0.2436, ps=2.26) }}
{{ fet("Mrow%d_p4" % row, "WLD%d" % row, "Y%d" % row, "VPWR", "VPB", "p", 1.68, ad=0.4872, pd=3.94, as_=0.4872, ps=3.94) }}

* row {{ row }}: driver contact and poly pad of the wordline
{{ resistor("wl%d_end" % row, "WLD%d" % row, "WL%d" % row, wire.wl.r_end) }}
{{ capacitor("wl%d_end" % row, "WL%d" % row, "VGND", wire.wl.c_end) }}
{% endfor %}

* return line stub to the address latch gate
{{ resistor("enr_end", "ENR_0", "ENR", wire.enr.r_end) }}
{{ capacitor("enr_end", "ENR", "VGND", wire.enr.c_end) }}
.ends wordline_driver

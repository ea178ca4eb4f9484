* taprow bitcell column
* The tile's 6T cell in every row on one BL and BLB pair, with one extracted RC segment between
* neighbouring cells on WL, BL and BLB, and one coupling capacitor a row from BLB to the next column's BL.
* Fields: name, rows, first, wire. Rendered by taprow.macro.
*
* WLP_r is row r's wordline as it arrives from the left and WL_r the node at this column's access gates.
* BL_r is this column's bitline at row r, which the column to its left couples to, and NEXT_r is the BL
* of the column to the right at row r. The bitlines leave at row 0's end as BL and BLB. In the first
* column the wordline also crosses the driver-side dummy pitch, a pair of metal 1 lines on VPWR with no
* cell, and BL couples to that pair.
.subckt {{ name }} {{ wrap(bits("WLP_", rows) + bits("WL_", rows) + bits("BL_", rows) + bits("NEXT_", rows)
    + ["BL", "BLB", "VPWR", "VGND"]) }}
{% for row in range(rows) %}

* row {{ row }}: wordline segment
{% if first %}
{{ resistor("dummy%d" % row, "WLP_%d" % row, "WLX_%d" % row, wire.dummy.r) }}
{{ capacitor("dummy%d" % row, "WLX_%d" % row, "VGND", wire.dummy.c_ground) }}
{{ capacitor("dummy%d_bl" % row, "BL_%d" % row, "VPWR", wire.bl_neighbour) }}
{{ resistor("wl%d" % row, "WLX_%d" % row, "WL_%d" % row, wire.wl.r_unit) }}
{% else %}
{{ resistor("wl%d" % row, "WLP_%d" % row, "WL_%d" % row, wire.wl.r_unit) }}
{% endif %}
{{ capacitor("wl%d" % row, "WL_%d" % row, "VGND", wire.wl.c_ground) }}

* row {{ row }}: bitline segments and couplings
{{ resistor("bl%d" % row, "BL" if row == 0 else "BL_%d" % (row - 1), "BL_%d" % row, wire.bl.r_unit) }}
{{ capacitor("bl%d" % row, "BL_%d" % row, "VGND", wire.bl.c_ground) }}
{{ resistor("bl%d_contact" % row, "BL_%d" % row, "BLC%d" % row, wire.bl.r_contact) }}
{{ resistor("blb%d" % row, "BLB" if row == 0 else "BLB_%d" % (row - 1), "BLB_%d" % row, wire.blb.r_unit) }}
{{ capacitor("blb%d" % row, "BLB_%d" % row, "VGND", wire.blb.c_ground) }}
{{ resistor("blb%d_contact" % row, "BLB_%d" % row, "BLBC%d" % row, wire.blb.r_contact) }}
{{ capacitor("bl%d_blb" % row, "BL_%d" % row, "BLB_%d" % row, wire.bl_blb) }}
{{ capacitor("blb%d_next" % row, "BLB_%d" % row, "NEXT_%d" % row, wire.blb_next) }}

* row {{ row }}: cell, access transistors on WL
{{ fet("Mcell%d_5" % row, "BLC%d" % row, "WL_%d" % row, "Q%d" % row, "VGND", "n", 0.42, ad=0.147, pd=1.54, as_=0.1218, ps=1.42) }}
{{ fet("Mcell%d_6" % row, "BLBC%d" % row, "WL_%d" % row, "QB%d" % row, "VGND", "n", 0.42, ad=0.147, pd=1.54, as_=0.1218, ps=1.42) }}
{{ fet("Mcell%d_1" % row, "Q%d" % row, "QB%d" % row, "VGND", "VGND", "n", 0.64, ad=0.1856, pd=1.86, as_=0.2496, ps=1.42) }}
{{ fet("Mcell%d_3" % row, "Q%d" % row, "QB%d" % row, "VPWR", "VPWR", "p", 0.42, ad=0.1218, pd=1.42, as_=0.1638, ps=1.2) }}
{{ fet("Mcell%d_2" % row, "QB%d" % row, "Q%d" % row, "VGND", "VGND", "n", 0.64, ad=0.1856, pd=1.86, as_=0.2496, ps=1.42) }}
{{ fet("Mcell%d_4" % row, "QB%d" % row, "Q%d" % row, "VPWR", "VPWR", "p", 0.42, ad=0.1218, pd=1.42, as_=0.1638, ps=1.2) }}
{% endfor %}
.ends {{ name }}

* taprow precharge
* PMOS precharge and equaliser on every column, on while CLK is low, and a weak PMOS keeper on each of BL
* and BLB, on while that line's own sense output is low.
* Fields: columns, sizes. Rendered by taprow.macro.
*
* The keepers hold a line high against the leakage of the off access transistors while CLK stops high.
* Their long channel keeps them weak enough that a cell still pulls its line down at ss.
.subckt precharge {{ wrap(["CLKI"] + pairs("BL", "BLB", columns) + pairs("SBL", "SBLB", columns)
    + ["VPWR", "VGND", "VPB", "VNB"]) }}

* precharge clock buffer, PCH low while CLK is low
{{ inverter("clock_first", "CLKI", "PCHB", sizes.precharge_first) }}
{{ inverter("clock_second", "PCHB", "PCH", sizes.precharge_second) }}
{% for column in range(columns) %}

* column {{ column }}: precharge, equaliser and keepers
{{ fet("Mcharge%d_bl" % column, "BL%d" % column, "PCH", "VPWR", "VPB", "p", sizes.precharge.p) }}
{{ fet("Mcharge%d_blb" % column, "BLB%d" % column, "PCH", "VPWR", "VPB", "p", sizes.precharge.p) }}
{{ fet("Mequal%d" % column, "BL%d" % column, "PCH", "BLB%d" % column, "VPB", "p", sizes.equaliser.p) }}
{{ fet("Mkeep%d_bl" % column, "BL%d" % column, "SBL%d" % column, "VPWR", "VPB", "p", sizes.keeper.p, sizes.keeper.l) }}
{{ fet("Mkeep%d_blb" % column, "BLB%d" % column, "SBLB%d" % column, "VPWR", "VPB", "p", sizes.keeper.p, sizes.keeper.l) }}
{% endfor %}
.ends precharge

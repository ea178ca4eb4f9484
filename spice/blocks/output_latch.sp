* taprow output latch
* A set-reset latch of two NOR gates on every column, set by the BLB sense output and reset by the BL
* sense output, and the Q buffer. Q holds while both sense outputs are low.
* Fields: columns, sizes. Rendered by taprow.macro.
.subckt output_latch {{ wrap(pairs("SBL", "SBLB", columns) + bits("Q", columns)
    + ["VPWR", "VGND", "VPB", "VNB"]) }}
{% for column in range(columns) %}

* column {{ column }}: latch, QI high after a read of 1
{{ nor("latch%d_true" % column, ["SBL%d" % column, "QIB%d" % column], "QI%d" % column, sizes.latch) }}
{{ nor("latch%d_bar" % column, ["SBLB%d" % column, "QI%d" % column], "QIB%d" % column, sizes.latch) }}

* column {{ column }}: Q buffer
{{ inverter("q%d_first" % column, "QI%d" % column, "QN%d" % column, sizes.q_first) }}
{{ inverter("q%d_second" % column, "QN%d" % column, "Q%d" % column, sizes.q_second) }}
{% endfor %}
.ends output_latch

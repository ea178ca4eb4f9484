* taprow sense stage
* A skewed inverter on each of BL and BLB. Both outputs are low while the lines are precharged, and the
* output of the line that the cell pulls down rises.
* Fields: columns, sizes. Rendered by taprow.macro.
*
* The strong pfet sets the trip point above VDD/2, so that the inverter switches early in the fall of
* its line. It must stay below a quiet line's droop in an all-equal word.
.subckt sense_stage {{ wrap(pairs("BL", "BLB", columns) + pairs("SBL", "SBLB", columns)
    + ["VPWR", "VGND", "VPB", "VNB"]) }}
{% for column in range(columns) %}

* column {{ column }}
{{ inverter("sense%d_bl" % column, "BL%d" % column, "SBL%d" % column, sizes.sense) }}
{{ inverter("sense%d_blb" % column, "BLB%d" % column, "SBLB%d" % column, sizes.sense) }}
{% endfor %}
.ends sense_stage

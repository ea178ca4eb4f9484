* taprow input register
* Address latches, data flip-flops and the local clock buffer.
* Fields: address_bits, width, sizes. Rendered by taprow.macro.
*
* The address latches are open only while CLK is low and the enable returned from the far end of its
* line (ENR) is low, so that a new address reaches the row gates only once every row sees the enable
* low. They hold from the rising edge of CLK.
.subckt input_register {{ wrap(["CLK"] + bits("A", address_bits) + bits("D", width) + ["ENR", "CLKI", "CLKB"]
    + pairs("AT", "AC", address_bits) + bits("DQ", width) + ["VPWR", "VGND", "VPB", "VNB"]) }}

* local clock buffer
{{ inverter("clock_first", "CLK", "CLKB", sizes.clock_first) }}
{{ inverter("clock_second", "CLKB", "CLKI", sizes.clock_second) }}

* latch gate, high while CLKI and ENR are both low
{{ fet("Mgate_p1", "gate_stack", "CLKI", "VPWR", "VPB", "p", sizes.gate.p, drain="shared") }}
{{ fet("Mgate_p2", "G", "ENR", "gate_stack", "VPB", "p", sizes.gate.p, source="shared") }}
{{ fet("Mgate_n1", "G", "CLKI", "VGND", "VNB", "n", sizes.gate.n, drain="shared") }}
{{ fet("Mgate_n2", "G", "ENR", "VGND", "VNB", "n", sizes.gate.n, drain="shared") }}
{{ inverter("gate_bar", "G", "GB", sizes.gate_bar) }}
{% for bit in range(address_bits) %}

* address latch {{ bit }}
{{ transmission("a%d_in" % bit, "A%d" % bit, "AM%d" % bit, "G", "GB", sizes.latch_pass) }}
{{ inverter("a%d_store" % bit, "AM%d" % bit, "AMB%d" % bit, sizes.latch_store) }}
{{ inverter("a%d_keep" % bit, "AMB%d" % bit, "AF%d" % bit, sizes.latch_keep) }}
{{ transmission("a%d_back" % bit, "AF%d" % bit, "AM%d" % bit, "GB", "G", sizes.latch_pass) }}
{{ inverter("a%d_true" % bit, "AMB%d" % bit, "AT%d" % bit, sizes.address_out) }}
{{ inverter("a%d_complement" % bit, "AT%d" % bit, "AC%d" % bit, sizes.address_out) }}
{% endfor %}
{% for bit in range(width) %}

* data flip-flop {{ bit }}, master open while CLK is low
{{ transmission("d%d_in" % bit, "D%d" % bit, "DM%d" % bit, "CLKB", "CLKI", sizes.flop_pass) }}
{{ inverter("d%d_master" % bit, "DM%d" % bit, "DMB%d" % bit, sizes.flop_store) }}
{{ inverter("d%d_master_keep" % bit, "DMB%d" % bit, "DMF%d" % bit, sizes.flop_keep) }}
{{ transmission("d%d_master_back" % bit, "DMF%d" % bit, "DM%d" % bit, "CLKI", "CLKB", sizes.flop_pass) }}
{{ transmission("d%d_through" % bit, "DMB%d" % bit, "DS%d" % bit, "CLKI", "CLKB", sizes.flop_pass) }}
{{ inverter("d%d_slave" % bit, "DS%d" % bit, "DQ%d" % bit, sizes.flop_out) }}
{{ inverter("d%d_slave_keep" % bit, "DQ%d" % bit, "DSF%d" % bit, sizes.flop_keep) }}
{{ transmission("d%d_slave_back" % bit, "DSF%d" % bit, "DS%d" % bit, "CLKB", "CLKI", sizes.flop_pass) }}

* fixed load of data bit {{ bit }}, the write driver inputs of a later release
{{ inverter("d%d_load_first" % bit, "DQ%d" % bit, "DL%d_first" % bit, sizes.data_load) }}
{{ inverter("d%d_load_second" % bit, "DQ%d" % bit, "DL%d_second" % bit, sizes.data_load) }}
{% endfor %}
.ends input_register

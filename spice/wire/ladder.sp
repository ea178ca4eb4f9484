* taprow wire ladder
* One line as a ladder of resistors, with a capacitor to ground at each node, from NEAR to FAR.
* Fields: name, resistors, capacitors. Rendered by taprow.wire.line.
*
* Resistor k runs from node k to node k + 1, and capacitor k stands at node k. Node 0 is NEAR and the
* last node is FAR. A value may be a number or a braced expression of the bench's .param values.
.subckt {{ name }} NEAR FAR
{% for value in resistors %}
R{{ loop.index0 }} {{ node(loop.index0, resistors | length) }} {{ node(loop.index, resistors | length) }} {{ value }}
{% endfor %}
{% for value in capacitors %}
C{{ loop.index0 }} {{ node(loop.index0, resistors | length) }} 0 {{ value }}
{% endfor %}
.ends {{ name }}

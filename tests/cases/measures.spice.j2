* test input: a resistive divider that echoes what it is told to, with the kit's models loaded
.lib {{ lib }} {{ corner }}
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "RESULT half $&half"
{% for name, value in extra.items() %}
echo "RESULT {{ name }} {{ value }}"
{% endfor %}
.endc
.end

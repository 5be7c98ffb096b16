{% include "corner.sp" %}

* a cell copy per state, each with its own supply and constant inputs; the
* nodesets pick the stored state, which a transient deck has set before
{% for copy in copies %}
vdd_{{ copy.number }} vdd_{{ copy.number }} 0 {{ vdd }}
{% for pin, level in copy.inputs %}
v{{ pin }}_{{ copy.number }} {{ pin }}_{{ copy.number }} 0 {{ level }}
{% endfor %}
x{{ copy.number }} {% for port in ports %}{{ port.net(copy.number) }} {% endfor %}{{ cell }}
{% for node, voltage in copy.nodeset %}
.nodeset v({{ node }})={{ voltage }}
{% endfor %}
{% endfor %}

* a short transient from the operating point, so .meas reads the supply current at rest
.tran 1p 2p
.control
set num_threads=1
.endc

{% for line in measures %}
{{ line }}
{% endfor %}
.end

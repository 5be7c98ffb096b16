{% include "corner.sp" %}

* a cell copy per state, each with its own sources; the pin's source current
* is logged, not measured, and integrated outside ngspice
{% for copy in copies %}
{% for pin, points in copy.stimulus %}
v{{ pin }}_{{ copy.number }} {{ pin }}_{{ copy.number }} 0 pwl({{ points }})
{% endfor %}
x{{ copy.number }} {% for port in ports %}{{ port.net(copy.number) }} {% endfor %}{{ cell }}
{% for output in outputs %}
cload{{ copy.number }}_{{ output }} {{ output }}_{{ copy.number }} 0 {{ load }}p
{% endfor %}
{% endfor %}

.save time{% for vector in vectors %} {{ vector }}{% endfor %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.control
set num_threads=1
set filetype=ascii
.endc
.end

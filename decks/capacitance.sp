{% include "corner.sp" %}

* a cell copy per state, each with its own sources, so the pin's source
* current is that of one copy only
{% for copy in copies %}
{% for pin, points in copy.stimulus %}
v{{ pin }}_{{ copy.number }} {{ pin }}_{{ copy.number }} 0 pwl({{ points }})
{% endfor %}
x{{ copy.number }} {% for port in ports %}{{ port.net(copy.number) }} {% endfor %}{{ cell }}
{% for output in outputs %}
cload{{ copy.number }}_{{ output }} {{ output }}_{{ copy.number }} 0 {{ load }}p
{% endfor %}
{% endfor %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.control
set num_threads=1
.endc

* charge drawn from the pin's source over each edge
{% for line in measures %}
{{ line }}
{% endfor %}
.end

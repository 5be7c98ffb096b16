{% include "corner.sp" %}

* a cell copy per state, each with its own sources, driven into the state
{% for copy in copies %}
{% for pin, points in copy.stimulus %}
v{{ pin }}_{{ copy.number }} {{ pin }}_{{ copy.number }} 0 pwl({{ points }})
{% endfor %}
x{{ copy.number }} {% for port in ports %}{{ port.net(copy.number) }} {% endfor %}{{ cell }}
{% endfor %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.control
set num_threads=1
.endc

* every node of every copy once the state is set
{% for line in measures %}
{{ line }}
{% endfor %}
.end

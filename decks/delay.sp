{% include "corner.sp" %}

* stimulus, shared by every copy
{% for pin, points in stimulus %}
v{{ pin }} {{ pin }} 0 pwl({{ points }})
{% endfor %}

* a cell copy per load
{% for load in loads %}
{% set number = loop.index %}
x{{ number }} {% for port in ports %}{{ port.net(number) }} {% endfor %}{{ cell }}
cload{{ number }} {{ output }}_{{ number }} 0 {{ load }}p
{% endfor %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.control
set num_threads=1
.endc

* delay, slew and the output's level before and after each edge
{% for line in measures %}
{{ line }}
{% endfor %}
.end

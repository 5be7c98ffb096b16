{% include "corner.sp" %}

* a copy per state and pin edge, each with its own sources, so the pin's
* source current is that of one copy only
{% include "copies.sp" %}

{% if step.options %}
{{ step.options }}
{% endif %}
.tran {{ step.print_step }} {{ stop }} 0 {{ step.cap }}
.control
set num_threads=1
.endc

* outputs before the edge, then the charge drawn from the pin's source over each edge
{% for line in measures %}
{{ line }}
{% endfor %}
.end

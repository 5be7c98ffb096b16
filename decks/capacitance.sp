{% include "corner.sp" %}

* a copy per state and pin edge, each with its own sources, so the pin's
* source current is that of one copy only
{% include "copies.sp" %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.control
set num_threads=1
.endc

* outputs before the edge, then the charge drawn from the pin's source over each edge
{% for line in measures %}
{{ line }}
{% endfor %}
.end

{% include "corner.sp" %}

* a copy per output edge, history and load, each from its pre-edge state
{% include "copies.sp" %}

{% if step.options %}
{{ step.options }}
{% endif %}
.tran {{ step.print_step }} {{ stop }} 0 {{ step.cap }}
.control
set num_threads=1
.endc

* outputs before the edge, then delay, slew and the settled level of each copy
{% for line in measures %}
{{ line }}
{% endfor %}
.end

{% include "corner.sp" %}

* a copy per state and pin edge; the pin's source current is logged, not
* measured, and integrated outside ngspice
{% include "copies.sp" %}

.save time{% for vector in vectors %} {{ vector }}{% endfor %}

{% if step.options %}
{{ step.options }}
{% endif %}
.tran {{ step.print_step }} {{ stop }} 0 {{ step.cap }}
.control
set num_threads=1
set filetype=ascii
.endc
.end

{% include "corner.sp" %}

* a cell copy driven through a set-up sequence into its state
{% include "copies.sp" %}

{% if step.options %}
{{ step.options }}
{% endif %}
.tran {{ step.print_step }} {{ stop }} 0 {{ step.cap }}
.control
set num_threads=1
.endc

* every node of the copy once the state is set
{% for line in measures %}
{{ line }}
{% endfor %}
.end

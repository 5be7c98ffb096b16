{% include "corner.sp" %}

* one trial: the copy starts from its set-up in one history, then the two edges at the trial's offset
{% include "copies.sp" %}

{% if step.options %}
{{ step.options }}
{% endif %}
.tran {{ step.print_step }} {{ stop }} 0 {{ step.cap }}
.control
set num_threads=1
.endc

* outputs before the first edge, then the watched output's level at the settle time, and its extreme
* (quiet trials) or its delay and any crossing back (switching trials)
{% for line in measures %}
{{ line }}
{% endfor %}
.end

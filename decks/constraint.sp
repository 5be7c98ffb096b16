{% include "corner.sp" %}

* one trial: the copy starts from its set-up in one history, then the two edges at the trial's offset
{% include "copies.sp" %}

.tran {{ step }} {{ stop }} 0 {{ step }}
.control
set num_threads=1
.endc

* outputs before the first edge, then the watched output's level at the settle time, and its extreme
* (quiet trials) or its delay and any crossing back (switching trials)
{% for line in measures %}
{{ line }}
{% endfor %}
.end

{# cell copies, each with its own sources and loads, started from the nodesets of its pre-edge state (settled) or
   with every node as its set-up transient left it (recent) #}
{% for copy in copies %}
{% for pin, points in copy.stimulus %}
v{{ pin }}_{{ copy.number }} {{ pin }}_{{ copy.number }} 0 pwl({{ points }})
{% endfor %}
x{{ copy.number }} {% for port in ports %}{{ port.net(copy.number) }} {% endfor %}{{ cell }}
{% for output, load in copy.loads %}
cload{{ copy.number }}_{{ output }} {{ output }}_{{ copy.number }} 0 {{ load }}p
{% endfor %}
{% for node, voltage in copy.nodeset %}
.nodeset v({{ node }})={{ voltage }}
{% endfor %}
{% for node, voltage in copy.get("ic", []) %}
.ic v({{ node }})={{ voltage }}
{% endfor %}
{% endfor %}

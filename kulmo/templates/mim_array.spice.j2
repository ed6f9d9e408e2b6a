* {{ title }}
.subckt {{ name }} {{ pins | join(' ') }}
{% for device, top, m in devices %}
{{ device }} {{ top }} {{ bottom }} {{ model }} w={{ w }} l={{ l }} m={{ m }}
{% endfor %}
XDUMMY {{ bottom }} {{ bottom }} {{ model }} w={{ w }} l={{ l }} m={{ dummies }}
.ends {{ name }}

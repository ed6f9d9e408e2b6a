* {{ title }}
.subckt {{ name }} {{ pins | join(' ') }}
{% for device, drain, gate, m in devices %}
{{ device }} {{ drain }} {{ gate }} s b {{ model }} W={{ w }} L={{ l }} m={{ m }}
{% endfor %}
{% if dummies %}
XD s s s b {{ model }} W={{ w }} L={{ l }} m={{ dummies }}
{% endif %}
.ends {{ name }}

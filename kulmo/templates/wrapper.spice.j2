* {{ comment }}
.subckt {{ name }} {{ pins | join(' ') }}
{% for cell, nets in instances %}
X{{ loop.index0 }} {{ nets | join(' ') }} {{ cell }}
{% endfor %}
.ends {{ name }}
{% for text in children %}

{{ text }}{% endfor %}

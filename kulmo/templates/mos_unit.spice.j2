* {{ device }} unit, {{ fingers }} fingers of W={{ w }} L={{ l }}, {{ dummies }} dummies a side
.subckt {{ name }} d g s b
XM1 d g s b {{ model }} W={{ w }} L={{ l }} m={{ fingers }}
{% if dummies %}
XDL s s s b {{ model }} W={{ w }} L={{ l }} m={{ dummies }}
XDR {{ edge }} s {{ edge }} b {{ model }} W={{ w }} L={{ l }} m={{ dummies }}
{% endif %}
.ends {{ name }}

{#- The sizing chain of issue 14: n pseudo-differential stages abutted in one row (cells/pd_stage/layout.py
    draws exactly this), a = op<k-1>, ab = on<k-1>, late = op<k+2> (the last two stages' late inputs are tied
    to op of the last stage: they only load the measured stages), mask = vdd. two=True: the line's
    two-inverter stage (cells/delay_cell, one input a) in the same chain, for comparison. -#}
.subckt galop_pd_chain a0 ab0 {% for k in range(n) %}op{{ k }} on{{ k }} edge{{ k }} {% endfor %}vdd vss vbn vbp k0 k1 kb0 kb1
{%- for k in range(n) %}
XS{{ k }} {% if k == 0 %}a0{% if not two %} ab0{% endif %}{% else %}op{{ k-1 }}{% if not two %} on{{ k-1 }}{% endif %}{% endif %} on{{ k }} op{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 vdd {% if two %}op{{ [k + 2, n - 1]|min }}{% else %}opx{{ [k + 2, n - 1]|min }} opx{{ k }}{% endif %} edge{{ k }} {{ stage }}
{%- endfor %}
.ends galop_pd_chain

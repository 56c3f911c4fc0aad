* GALOP bench: {{ n }}-stage ring of delay cells (first-cut stage sweep for the hand analysis)
* code {{ code }}, corner {{ corner }}, {{ temp }} C. Each stage drives the next stage and its own mask gate,
* as in the line; the loop closes with the rails swapped (one inversion): period = 2*{{ n }}*td.
{{ libs }}
.temp {{ temp }}
.option method=gear reltol=1e-3
{{ cell }}
{{ bias }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VEN en 0 {{ vdd }}
VENB enb 0 0
{%- for i in range(6) %}
VCB{{ i }} cb{{ i }} 0 {{ vdd * (1 - bits[i]) }}
{%- endfor %}
XB vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp galop_starve_bias
VK0 k0 0 {{ vdd * bits[6] }}
VK1 k1 0 {{ vdd * bits[7] }}
VKB0 kb0 0 {{ vdd * (1 - bits[6]) }}
VKB1 kb1 0 {{ vdd * (1 - bits[7]) }}
{%- for k in range(n) %}
XS{{ k }} {% if k == 0 %}on{{ n-1 }} op{{ n-1 }}{% else %}op{{ k-1 }} on{{ k-1 }}{% endif %} op{{ k }} on{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 vdd e{{ k }} galop_delay_cell
{%- endfor %}
.ic {% for k in range(n) %}v(op{{ k }})=0 v(on{{ k }})={{ vdd }} {% endfor %}
.control
set num_threads=1
tran {{ tstep }} {{ tstop }}
meas tran ta when v(op{{ n//2 }})={{ vdd/2 }} rise=2
meas tran tb when v(op{{ n//2 }})={{ vdd/2 }} rise=3
let period = tb-ta
let td = period/{{ 2*n }}
print period td
.endc
.end

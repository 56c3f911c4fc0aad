* GALOP probe bench: {{ n }}-stage ring of the pseudo-differential candidate stage (cells/delay_cell_diff)
* with the line's bias DAC; the loop swaps op/on (one inversion per ring pass). Windows fire with every
* mask at vdd; te<k> (k < n-2, away from the loop's swap) time the stage edges as the line's pulse bench.
* cw_op/cw_on: a wiring estimate in the bench only (ideal C), as galop/stage_floor.py.
{{ libs }}
.temp {{ temp }}
.option method=gear reltol=1e-3 rshunt=1e12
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
XS{{ k }} {% if k == 0 %}on{{ n-1 }} op{{ n-1 }}{% else %}op{{ k-1 }} on{{ k-1 }}{% endif %} on{{ k }} op{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 vdd op{{ (k + 2) % n }} e{{ k }} galop_delay_cell_diff
{%- if cw_op %}
CWP{{ k }} op{{ k }} vss {{ cw_op }}f
CWN{{ k }} on{{ k }} vss {{ cw_on }}f
{%- endif %}
{%- endfor %}
.ic {% for k in range(n) %}v(op{{ k }})={{ vdd if k < n//2 else 0 }} v(on{{ k }})={{ 0 if k < n//2 else vdd }} {% endfor %}
{%- for k in range(n) %}
CE{{ k }} e{{ k }} 0 3f
{%- endfor %}
.control
set num_threads=1
{%- if mc %}
setseed {{ seed }}
mc_source
{%- endif %}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
meas tran ta when v(op{{ n//2 }})={{ vdd/2 }} rise=2
meas tran tb when v(op{{ n//2 }})={{ vdd/2 }} rise=3
meas tran tc when v(on{{ n//2 }})={{ vdd/2 }} fall=2
{%- for k in range(n) %}
meas tran te{{ k }} when v(e{{ k }})={{ vdd/2 }} fall=1 td={{ tmeas }}
meas tran tf{{ k }} when v(e{{ k }})={{ vdd/2 }} fall=2 td={{ tmeas }}
{%- endfor %}
.endc
.end

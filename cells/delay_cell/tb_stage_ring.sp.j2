* GALOP bench: {{ n }}-stage ring of delay cells (first-cut stage sweep for the hand analysis)
* code {{ code }}, corner {{ corner }}, {{ temp }} C. Each stage drives the next stage and its own mask gate,
* as in the line; one inverter closes the loop: period = 2*({{ n }}*td + t_inv).
{{ libs }}
.temp {{ temp }}
* rshunt: 1 Tohm from every node to ground (1.2 pA each) so the floating plates behind off cap-bank
* switches do not make the operating point singular (it failed at ss/0 C without it)
.option method=gear reltol=1e-3 rshunt=1e12
* autostop: the transient ends when both .meas have their values (tstop is only a bound)
.option autostop
{{ cell }}
{{ bias }}
.subckt galop_ring_inv y a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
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
XINV xinv op{{ n-1 }} vdd vss galop_ring_inv
{%- for k in range(n) %}
XS{{ k }} {% if k == 0 %}xinv{% else %}op{{ k-1 }}{% endif %} on{{ k }} op{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 vdd op{{ (k + 2) % n }} e{{ k }} galop_delay_cell
{%- endfor %}
{%- if cw_op or cw_on %}
* pre-layout wiring estimate (sizing aid only: galop/wiring_budget.py): ideal caps on every stage net
{%- for k in range(n) %}
CWP{{ k }} op{{ k }} vss {{ cw_op }}f
CWN{{ k }} on{{ k }} vss {{ cw_on }}f
{%- endfor %}
{%- endif %}
.ic {% for k in range(n) %}v(op{{ k }})=0 v(on{{ k }})={{ vdd }} {% endfor %}
.meas tran ta when v(op{{ n//2 }})={{ vdd/2 }} rise=2
.meas tran tb when v(op{{ n//2 }})={{ vdd/2 }} rise=3
.control
set num_threads=1
tran {{ tstep }} {{ tstop }}
.endc
.end

* GALOP stage sizing bench (issue 14): a chain of {{ n }} pseudo-differential stages with the line's bias DAC
* (cells/pd_bias: resistor reference; cells/starve_bias for comparison), schematic or extracted (the chain laid out with abutted stages, cells/pd_stage/layout.py).
* Stages 0-1 shape the input edge, stages {{ first }}..{{ last }} are measured, the last two load the measured ones
* as the line does (late input = op<k+2>). An ideal complementary step on a/ab launches a wave in which op
* rises at every stage, a second step {{ thalf }} later one in which op falls: both edge directions, as the
* ring sees them. Window gates have mask = vdd; edge<k> falls at stage k's edge (what the combiners see).
* cw: wiring estimate in the bench only (ideal C on every op/on; 0 for the real views). iref: a probe that
* replaces the DAC by an ideal reference current (explore only; never a sign-off run).
{{ libs }}
.temp {{ temp }}
.option method=gear reltol=1e-3 rshunt=1e12{% if klu %} klu{% endif %}
{{ chain }}
{{ bias }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VEN en 0 {{ vdd }}
VENB enb 0 0
{%- for i in range(6) %}
VCB{{ i }} cb{{ i }} 0 {{ vdd * (1 - bits[i]) }}
{%- endfor %}
{%- if iref %}
* PROBE ONLY (explore --iref): the DAC's current replaced by an ideal, corner-independent reference of
* {{ iref }} A into the bias diodes (real devices, as in cells/starve_bias: NMOS diode -> vbn, PMOS diode -> vbp)
IREFN vdd vbn DC {{ iref }}
XMD vbn vbn vss vss sg13_lv_nmos w={{ p.wmd }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
IREFP vbp vss DC {{ iref }}
XMPD vbp vbp vdd vdd sg13_lv_pmos w={{ p.wmdp }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
{%- else %}
XB vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp {{ bias_name }}
{%- endif %}
VK0 k0 0 {{ vdd * bits[6] }}
VK1 k1 0 {{ vdd * bits[7] }}
VKB0 kb0 0 {{ vdd * (1 - bits[6]) }}
VKB1 kb1 0 {{ vdd * (1 - bits[7]) }}
VIN a0 0 PWL(0 0 0.2n 0 0.25n {{ vdd }} {{ thalf }} {{ vdd }} {{ thalf2 }} 0)
VINB ab0 0 PWL(0 {{ vdd }} 0.2n {{ vdd }} 0.25n 0 {{ thalf }} 0 {{ thalf2 }} {{ vdd }})
XC a0 ab0 {% for k in range(n) %}op{{ k }} on{{ k }} edge{{ k }} {% endfor %}vdd vss vbn vbp k0 k1 kb0 kb1 galop_pd_chain
{%- for k in range(n) %}
{%- if cw %}
CWP{{ k }} op{{ k }} vss {{ cw }}f
CWN{{ k }} on{{ k }} vss {{ cw }}f
{%- endif %}
CE{{ k }} edge{{ k }} vss 3f
{%- endfor %}
.nodeset {% for k in range(n) %}v(op{{ k }})=0 v(on{{ k }})={{ vdd }} {% endfor %}
.control
set num_threads=1
{%- if mc %}
setseed {{ seed }}
mc_source
{%- endif %}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
{%- for k in range(first, last + 2) %}
meas tran tr{{ k }} when v(op{{ k }})={{ vdd/2 }} rise=1
meas tran tf{{ k }} when v(op{{ k }})={{ vdd/2 }} fall=1
meas tran te{{ k }} when v(edge{{ k }})={{ vdd/2 }} fall=1
{%- endfor %}
meas tran qdd integ i(VDD) from=0.2n to={{ thalf }}
meas tran idc avg i(VDD) from=0.1n to=0.2n
.endc
.end

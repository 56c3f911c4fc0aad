* GALOP bench: line32 in pulse mode, code {{ code }}, corner {{ corner }}, {{ temp }} C{% if mc %}, Monte Carlo seed {{ seed }}{% endif %}
* The PRF clock's rising edge launches one edge down the quiet line; every mask is on so all 32 masked
* edges (NAND outputs edge<k>, what the combiners see) fall once. Ideal sources live in the bench only.
{{ libs }}
.temp {{ temp }}
* rshunt: 1 Tohm from every node to ground (1.2 pA each) so the floating plates behind off cap-bank
* switches do not make the operating point singular (it failed at ss/0 C without it)
.option method=gear reltol=1e-3 rshunt=1e12
{%- if klu is defined and klu %}
* KLU first, the default solver as the fallback (galop/pulse.py says why)
.option klu
{%- endif %}
* A nodeset of the quiet line (every op low, every on high, below): without it the operating point failed
* at ss/0 C code 63 (NaN on every node, session 3) and at a Monte Carlo seed at tt/27 C (session 2).
* KLU also made that op converge, but then failed a transient at its last time point (tt/27 C code 168,
* "timestep too small" at tstop): the default solver is kept as the fallback.
{{ line }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VPM pm 0 {{ vdd }}
VRM rm 0 0
VCK clk 0 PWL(0 0 {{ tclk }} 0 {{ tclk + 40e-12 }} {{ vdd }})
VM mon 0 {{ vdd }}
{%- for i in range(6) %}
VD{{ i }} d{{ i }} 0 {{ vdd * bits[i] }}
{%- endfor %}
VK0 k0 0 {{ vdd * bits[6] }}
VK1 k1 0 {{ vdd * bits[7] }}
XL clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ {% for k in range(32) %}mon {% endfor %}
+ {% for k in range(32) %}e{{ k }} {% endfor %}
+ op31 on31 galop_line32
.nodeset {% for k in range(32) %}v(xl.op{{ k }})=0 v(xl.on{{ k }})={{ vdd }} {% endfor %}
{%- for k in range(32) %}
CE{{ k }} e{{ k }} 0 {{ cload }}
{%- endfor %}
.control
set num_threads=1
{%- if mc %}
setseed {{ seed }}
mc_source
{%- endif %}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
{%- for k in range(32) %}
meas tran te{{ k }} when v(e{{ k }})={{ vdd/2 }} fall=1 td={{ tclk }}
{%- endfor %}
meas tran qdd integ i(VDD) from={{ tclk - 0.2e-9 }} to={{ tstop }}
.endc
.end

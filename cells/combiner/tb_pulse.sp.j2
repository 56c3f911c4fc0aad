* GALOP bench: line32 + combiners + XOR into the driver's input, code {{ code }}, {{ corner }}, {{ temp }} C
* R0 = stages {{ r0|join(',') }}; R1 = R0 shifted by one stage; sel = {{ sel }} ({{ 'R1' if sel else 'R0' }}).
* Load of `pulse`: {{ 'the real output driver (cells/driver/driver.sp.j2) at maximum gain, active, into 50 ohm' if load == 'driver' else 'a capacitor of %g fF, the output driver input capacitance measured in this run (galop/combiner_bench.py driver_cin_ff)' % (cin * 1e15) }}.
* Ideal sources, the load capacitor and the 50 ohm live in the bench only.
{{ libs }}
.temp {{ temp }}
* rshunt: as in the line's benches (floating MIM plates behind off cap-bank switches)
.option method=gear reltol=1e-3 rshunt=1e12
{{ line }}
{{ combiner }}
{%- if load == 'driver' %}
{{ driver }}
{%- endif %}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VPM pm 0 {{ vdd }}
VRM rm 0 0
VCK clk 0 PWL(0 0 {{ tclk }} 0 {{ tclk + 40e-12 }} {{ vdd }}{% if tfall %} {{ tfall }} {{ vdd }} {{ tfall + 40e-12 }} 0{% endif %})
VSEL sel 0 {{ vdd * sel }}
{%- for i in range(6) %}
VD{{ i }} d{{ i }} 0 {{ vdd * bits[i] }}
{%- endfor %}
VK0 k0 0 {{ vdd * bits[6] }}
VK1 k1 0 {{ vdd * bits[7] }}
{%- for k in range(1, 31) %}
VR0_{{ k }} r0_{{ k }} 0 {{ vdd if k in r0 else 0 }}
VR1_{{ k }} r1_{{ k }} 0 {{ vdd if k in r1 else 0 }}
{%- endfor %}
XL clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ vss {% for k in range(1, 31) %}mask{{ k }} {% endfor %}vss
+ {% for k in range(32) %}e{{ k }} {% endfor %}
+ op31 on31 galop_line32
XC sel pulse vdd vss
+ {% for k in range(1, 31) %}e{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r0_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r1_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}mask{{ k }} {% endfor %}
+ galop_combiner
{%- if load == 'driver' %}
VDDO vddo 0 {{ vdd }}
VSTBY stby 0 0
VG0 g0 0 {{ vdd }}
VG1 g1 0 {{ vdd }}
VG2 g2 0 {{ vdd }}
XD pulse stby g0 g1 g2 out vdd vddo vss galop_driver
RL out 0 50
{%- else %}
CLD pulse 0 {{ cin }}
{%- endif %}
* the idle state of the line (clock low: every op low, every on high) as a nodeset: at code 255 the
* operating point failed without it (source stepping failed, trouble at xl.pmb)
.nodeset v(xl.pmb)=0 v(xl.a0)=0 {% for k in range(31) %}v(xl.op{{ k }})=0 v(xl.on{{ k }})={{ vdd }} {% endfor %}v(op31)=0 v(on31)={{ vdd }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
wrdata {{ wave }} v(pulse) v(xc.wa) v(xc.wb){% for k in range(1, 31) %} v(e{{ k }}){% endfor %} v(xc.xx.z) v(xc.xx.ad) v(xc.xx.ab) v(xc.xx.bd) v(xc.xx.bb)
meas tran qdd integ i(VDD) from=0 to={{ tstop }}
.endc
.end

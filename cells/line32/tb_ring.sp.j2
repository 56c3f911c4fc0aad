* GALOP bench: line32 in ring mode (calibration ring), code {{ code }}, corner {{ corner }}, {{ temp }} C
* Ideal sources live here in the bench only.
{{ libs }}
.temp {{ temp }}
* rshunt: 1 Tohm from every node to ground (1.2 pA each) so the floating plates behind off cap-bank
* switches do not make the operating point singular (it failed at ss/0 C without it)
.option method=gear reltol=1e-3 rshunt=1e12
* autostop: the transient ends as soon as every .meas below has its value (tstop is only a bound, 3x the
* expected time): a fixed tstop had to be ~1.5x the slowest guess, and a miss cost a rerun
.option autostop
{{ line }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VPM pm 0 0
VRM rm 0 {{ vdd }}
VCK clk 0 0
{%- for i in range(6) %}
VD{{ i }} d{{ i }} 0 {{ vdd * bits[i] }}
{%- endfor %}
VK0 k0 0 {{ vdd * bits[6] }}
VK1 k1 0 {{ vdd * bits[7] }}
XL clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ {% for k in range(32) %}vss {% endfor %}
+ {% for k in range(32) %}e{{ k }} {% endfor %}
+ op31 on31 galop_line32
.ic {% for k in range(31) %}v(xl.op{{ k }})=0 v(xl.on{{ k }})={{ vdd }} {% endfor %}v(op31)=0 v(on31)={{ vdd }}
.meas tran ta when v(xl.op1)={{ vdd/2 }} rise=1
.meas tran tb when v(xl.op1)={{ vdd/2 }} rise=2
.meas tran t30 when v(xl.op30)={{ vdd/2 }} rise=1
.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
.endc
.end

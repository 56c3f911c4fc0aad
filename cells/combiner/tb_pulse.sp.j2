* GALOP bench: line32 + combiners + XOR + PRF gate + output driver, code {{ code }}, {{ corner }}, {{ temp }} C
* R0 selects stages {{ r0|join(',') }}; R1 = R0 shifted by one stage; sel = {{ sel }} ({{ 'R1' if sel else 'R0' }}).
* The load of the combiner output is the real output driver (cells/driver/driver.sp.j2) at maximum gain,
* active, into 50 ohm: its input NAND is exactly what `pulse` drives. Ideal sources live in the bench only.
{{ libs }}
.temp {{ temp }}
* rshunt: as in the line's benches (floating MIM plates behind off cap-bank switches)
.option method=gear reltol=1e-3 rshunt=1e12
{{ line }}
{{ combiner }}
{{ driver }}
VDD vdd 0 {{ vdd }}
VDDO vddo 0 {{ vdd }}
VSS vss 0 0
VPM pm 0 {{ vdd }}
VRM rm 0 0
VCK clk 0 PWL(0 0 {{ tclk }} 0 {{ tclk + 40e-12 }} {{ vdd }} {{ tfall }} {{ vdd }} {{ tfall + 40e-12 }} 0)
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
XC sel clk pulse vdd vss
+ {% for k in range(1, 31) %}e{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r0_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r1_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}mask{{ k }} {% endfor %}
+ galop_combiner
VSTBY stby 0 0
VG0 g0 0 {{ vdd }}
VG1 g1 0 {{ vdd }}
VG2 g2 0 {{ vdd }}
XD pulse stby g0 g1 g2 out vdd vddo vss galop_driver
RL out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
wrdata {{ wave }} v(pulse) v(xc.ca) v(xc.cb) v(out)
meas tran qdd integ i(VDD) from=0 to={{ tstop }}
meas tran qddo integ i(VDDO) from=0 to={{ tstop }}
meas tran ppost max v(pulse) from={{ tfall }} to={{ tstop }}
meas tran capost max v(xc.ca) from={{ tstop - 0.3e-9 }} to={{ tstop }}
meas tran cbpost max v(xc.cb) from={{ tstop - 0.3e-9 }} to={{ tstop }}
.endc
.end

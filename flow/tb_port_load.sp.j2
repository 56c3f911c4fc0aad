* GALOP: input capacitance of the line's inputs that the digital block drives (spec/timing.csv load rows)
* The line in standby (pm = rm = 0: no ring, bias off); each probed input steps 0 -> vdd in 100 ps, one after
* the other ({{ step_ns }} ns apart); C = the charge its source delivers over the step window / vdd.
* Ideal sources live in this bench only.
{{ libs }}
.temp {{ temp }}
.option method=gear reltol=1e-3 rshunt=1e12
{{ line }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VPM pm 0 0
VRM rm 0 0
VCK clk 0 0
{%- for p in inputs %}
{%- if p in probes %}
V{{ p }} {{ p }} 0 PWL(0 0 {{ probes[p] }}n 0 {{ probes[p] + 0.1 }}n {{ vdd }})
{%- else %}
V{{ p }} {{ p }} 0 0
{%- endif %}
{%- endfor %}
XL clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ {% for k in range(32) %}mask{{ k }} {% endfor %}
+ {% for k in range(32) %}e{{ k }} {% endfor %}
+ op31 on31 galop_line32
{%- for p, t in probes.items() %}
.meas tran q_{{ p }} integ i(v{{ p }}) from={{ t - 0.05 }}n to={{ t + step_ns - 0.1 }}n
{%- endfor %}
.control
set num_threads=1
tran 10p {{ tstop }}n
.endc
.end

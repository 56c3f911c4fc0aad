* GALOP bench: output driver gain decoder at DC, corner {{ corner }}, {{ temp }} C.
* Every 3b code with standby off and on; prints the leg enables en1..en7 and the base leg's enb0.
{{ libs }}
.temp {{ temp }}
{{ cell }}
VDD vdd 0 {{ vdd }}
VDDO vddo 0 {{ vdd }}
VSS vss 0 0
VSTBY stby 0 0
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VIN in 0 0
XDRV in stby g0 g1 g2 pad vdd vddo vss {{ name }}
RL pad 0 50
.control
set num_threads=1
{%- for s in (0, 1) %}
{%- for c in range(8) %}
alter vstby dc={{ vdd * s }}
alter vg0 dc={{ vdd * (c % 2) }}
alter vg1 dc={{ vdd * ((c // 2) % 2) }}
alter vg2 dc={{ vdd * (c // 4) }}
op
{%- for k in range(1, 8) %}
let en{{ k }}_{{ c }}_{{ s }} = v(xdrv.en{{ k }})
{%- endfor %}
let enb0_{{ c }}_{{ s }} = v(xdrv.enb0)
print {% for k in range(1, 8) %}en{{ k }}_{{ c }}_{{ s }} {% endfor %}enb0_{{ c }}_{{ s }}
{%- endfor %}
{%- endfor %}
.endc
.end

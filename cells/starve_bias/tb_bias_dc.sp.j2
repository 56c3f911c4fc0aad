* GALOP bench: starve-bias DAC supply current (DC), code {{ code }}, corner {{ corner }}, {{ temp }} C
{{ libs }}
.temp {{ temp }}
{{ bias }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VEN en 0 {{ vdd * en }}
VENB enb 0 {{ vdd * (1 - en) }}
{%- for i in range(6) %}
VCB{{ i }} cb{{ i }} 0 {{ vdd * (1 - bits[i]) }}
{%- endfor %}
XB vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp galop_starve_bias
.control
set num_threads=1
op
let idd = -i(VDD)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
print idd vbn_v vbp_v
.endc
.end

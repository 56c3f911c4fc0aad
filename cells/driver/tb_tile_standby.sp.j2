* GALOP bench: standby current (DC) of the line with its bias DAC and of the output driver into the kit pad,
* corner {{ corner }}, {{ temp }} C.
* Standby as the tile holds it: the line neither in pulse nor in ring mode (pm = rm = 0: the bias DAC's en = 0),
* the PRF clock low, the calibrated code of each channel held in its register (d[5:0], k0, k1), every mask bit
* on; the driver in standby (stby = 1) with its input (the XOR output) low, gain code 7.
* With `active` (make driver-sim), each code is also held in pulse mode with the clock low (pm = 1: the bias
* DAC on, the line quiet): the line supply's static current then is the DAC's (the tile budget's bias energy
* per PRF period).
* These blocks are a part of the tile: combiners, XOR and digital are not in this deck, so the sum is a LOWER
* bound of the tile's standby current (a sum over the line's supply vdd, the driver's vdd and its vddo).
* Bench-only elements: supplies, the kit pad's sub! tie, the DC block and 50 ohm; rshunt 1e12 (the line's MIM
* plates behind off cap-bank switches float; it adds at most 1.2 pA per node at vdd). KLU: 20 % faster here.
{{ libs }}
.include {{ kit_spi }}
.temp {{ temp }}
.option rshunt=1e12 klu
.global sub!
VSUB sub! 0 0
{{ line }}
{{ driver }}
VDD vdd 0 {{ vdd }}
VDDD vddd 0 {{ vdd }}
VDDO vddo 0 {{ vdd }}
VIOVDD iovdd 0 {{ iovdd }}
VSS vss 0 0
VPM pm 0 0
VRM rm 0 0
VCK clk 0 0
VM mon 0 {{ vdd }}
{%- for i in range(6) %}
VD{{ i }} d{{ i }} 0 0
{%- endfor %}
VK0 k0 0 0
VK1 k1 0 0
XL clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ {% for k in range(32) %}mon {% endfor %}
+ {% for k in range(32) %}e{{ k }} {% endfor %}
+ op31 on31 galop_line32
.nodeset {% for k in range(31) %}v(xl.op{{ k }})=0 v(xl.on{{ k }})={{ vdd }} {% endfor %}v(op31)=0 v(on31)={{ vdd }}
VSTBY stby 0 {{ vdd }}
VIN xin 0 0
VG0 g0 0 {{ vdd }}
VG1 g1 0 {{ vdd }}
VG2 g2 0 {{ vdd }}
XDRV xin stby g0 g1 g2 pad vddd vddo vss {{ name }}
XPAD vss vddd vss iovdd pad padres sg13g2_IOPadAnalog
CDCB pad load 100n
RL load 0 {{ rl }}
.control
set num_threads=1
{%- for b in code_bits %}
{%- for i in range(8) %}
alter {{ 'vd%d' % i if i < 6 else 'vk%d' % (i - 6) }} dc={{ vdd * b[i] }}
{%- endfor %}
op
let iline_{{ loop.index0 }} = -i(vdd)
let idrv_{{ loop.index0 }} = -i(vddd) - i(vddo)
print iline_{{ loop.index0 }} idrv_{{ loop.index0 }}
{%- if active %}
alter vpm dc={{ vdd }}
op
let iact_{{ loop.index0 }} = -i(vdd)
print iact_{{ loop.index0 }}
alter vpm dc=0
{%- endif %}
{%- endfor %}
.endc
.end

* GALOP bench: output driver supply current at rest (DC), corner {{ corner }}, {{ temp }} C.
* Standby (stby=1) and active idle (stby=0), gain code 7 (all legs selected), input idle low.
* Supplies split: vdd (decoder, pre-driver) and vddo (final stage). No rshunt: no node floats here.
* Bench-only ideal elements: supplies, the pad capacitance, the DC block and the 50 ohm load.
{{ libs }}
.temp {{ temp }}
{{ cell }}
VDD vdd 0 {{ vdd }}
VDDO vddo 0 {{ vdd }}
VSS vss 0 0
VSTBY stby 0 {{ vdd }}
VG0 g0 0 {{ vdd }}
VG1 g1 0 {{ vdd }}
VG2 g2 0 {{ vdd }}
VIN in 0 0
XDRV in stby g0 g1 g2 pad vdd vddo vss {{ name }}
CPAD pad 0 {{ cpad_pf }}p
CDCB pad load 100n
RL load 0 {{ rl }}
.control
set num_threads=1
op
let ileak_dd = -i(vdd)
let ileak_ddo = -i(vddo)
print ileak_dd ileak_ddo
alter vstby dc=0
op
let iidle_dd = -i(vdd)
let iidle_ddo = -i(vddo)
print iidle_dd iidle_ddo
.endc
.end

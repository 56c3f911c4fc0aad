* GALOP bench: output driver supply current at rest (DC), corner {{ corner }}, {{ temp }} C.
* Standby (stby=1) and active idle (stby=0), gain code 7 (all legs selected), input idle low.
* Supplies split: vdd (decoder, pre-driver) and vddo (final stage); the pad's own supply iovdd (the kit's
* typical IO liberty: {{ iovdd }} V) is reported apart (the pad is not part of the tile). No rshunt: no node floats.
* Load: the kit's analog pad itself, sg13g2_IOPadAnalog from the kit's netlist (included at run time), with its
* rppd bulk node sub! tied to ground (.global: else it floats in each subcircuit), then the DC block and 50 ohm.
* Bench-only ideal elements: supplies, the sub! tie, the DC block and the 50 ohm load.
{{ libs }}
.include {{ kit_spi }}
.temp {{ temp }}
.global sub!
VSUB sub! 0 0
{{ cell }}
VIOVDD iovdd 0 {{ iovdd }}
VDD vdd 0 {{ vdd }}
VDDO vddo 0 {{ vdd }}
VSS vss 0 0
VSTBY stby 0 {{ vdd }}
VG0 g0 0 {{ vdd }}
VG1 g1 0 {{ vdd }}
VG2 g2 0 {{ vdd }}
VIN in 0 0
XDRV in stby g0 g1 g2 pad vdd vddo vss {{ name }}
XPAD vss vdd vss iovdd pad padres sg13g2_IOPadAnalog
CDCB pad load 100n
RL load 0 {{ rl }}
.control
set num_threads=1
op
let ileak_dd = -i(vdd)
let ileak_ddo = -i(vddo)
let ileak_io = -i(viovdd)
print ileak_dd ileak_ddo ileak_io
alter vstby dc=0
op
let iidle_dd = -i(vdd)
let iidle_ddo = -i(vddo)
let iidle_io = -i(viovdd)
print iidle_dd iidle_ddo iidle_io
.endc
.end

* GALOP bench: the kit's analog pad seen from the driver output, small signal, corner {{ corner }}, {{ temp }} C.
* Why small signal: the kit pad's netlist does not finish a transient in ngspice (docs/driver.md, "Pad"), so the
* driver's transient benches load the driver with the admittance measured here (C || R at each channel).
* Two pads, each driven at `pad` by an AC source at the pad's DC level {{ vbias }}:
*   XS  the kit's schematic netlist {{ kit_spi }} (sg13g2_IOPadAnalog, included from the kit at run time)
*   XE  the kit's layout of the same cell extracted here by Magic (devices + every wiring capacitor; the
*       schematic has no wiring), plus CBOND: the kit bondpad PCell extracted the same way ({{ c_bond_ff }} fF)
* Bench-only elements: supplies (iovdd from the kit's typical IO liberty), the sources, .global sub! tied to
* ground (the kit netlist's rppd bulk node `sub!` is otherwise a floating node in every subcircuit: singular
* matrix), rshunt 1e12 (floating wiring islands of the extracted layout).
{{ libs }}
.include {{ kit_spi }}
.include {{ pad_x }}
.temp {{ temp }}
.global sub!
VSUB sub! 0 0
.option rshunt=1e12
VVDD vdd 0 {{ vdd }}
VIOVDD iovdd 0 {{ iovdd }}
XS 0 vdd 0 iovdd ps prs sg13g2_IOPadAnalog
{{ xe }}
CBOND pe 0 {{ c_bond_ff }}f
VS ps 0 DC {{ vbias }} AC 1
VE pe 0 DC {{ vbias }} AC 1
.control
set num_threads=1
op
let ileak_s = -i(vs)
let ileak_e = -i(ve)
print ileak_s ileak_e
{%- for f in freqs_ghz %}
ac lin 1 {{ f }}g {{ f }}g
let cs_{{ loop.index0 }} = imag(-i(vs))/(2*pi*real(frequency))
let gs_{{ loop.index0 }} = real(-i(vs))
let ce_{{ loop.index0 }} = imag(-i(ve))/(2*pi*real(frequency))
let ge_{{ loop.index0 }} = real(-i(ve))
print cs_{{ loop.index0 }} gs_{{ loop.index0 }} ce_{{ loop.index0 }} ge_{{ loop.index0 }}
{%- endfor %}
.endc
.end

* GALOP bench: output driver gain, peak output and energy per pulse, all 8 gain settings
* channel {{ f_ghz }} GHz, corner {{ corner }}, {{ temp }} C. Bench-only ideal elements: supplies, the
* XOR stand-in (PWL burst, {{ tr_ps }} ps edges, {{ ncyc }} cycles = {{ (ncyc / f_ghz)|round(2) }} ns), the pad as
* CPAD || RPAD = the admittance at {{ f_ghz }} GHz of the kit's sg13g2_IOPadAnalog layout (Magic-extracted: devices +
* wiring) plus the kit bondpad PCell, measured in AC at this corner by cells/driver/tb_pad.sp.j2 (tb_pad.sp beside
* this deck; the kit pad netlist does not finish a transient: docs/driver.md "Pad"), the off-chip 100 nF DC
* block and the 50 ohm load.
{{ libs }}
.temp {{ temp }}
.option method=gear reltol=1e-3{{ " klu" if klu|default(false) else "" }}
{{ cell }}
VDD vdd 0 {{ vdd }}
VDDO vddo 0 {{ vdd }}
VSS vss 0 0
VSTBY stby 0 0
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VIN in 0 PWL({{ pwl }})
XDRV in stby g0 g1 g2 pad vdd vddo vss {{ name }}
CPAD pad 0 {{ cpad_pf }}p
RPAD pad 0 {{ rpad }}
CDCB pad load 100n
RL load 0 {{ rl }}
.control
set num_threads=1
{%- for g in range(8) %}
alter vg0 dc={{ vdd * (g % 2) }}
alter vg1 dc={{ vdd * ((g // 2) % 2) }}
alter vg2 dc={{ vdd * (g // 4) }}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
meas tran vmax{{ g }} max v(load) from={{ t_from }} to={{ t_to }}
meas tran vmin{{ g }} min v(load) from={{ t_from }} to={{ t_to }}
meas tran qdd{{ g }} integ i(vdd) from=0 to={{ tstop }}
meas tran qddo{{ g }} integ i(vddo) from=0 to={{ tstop }}
let vpp_{{ g }} = vmax{{ g }} - vmin{{ g }}
let e_pj_{{ g }} = -{{ vdd }}*(qdd{{ g }} + qddo{{ g }})*1e12
print vpp_{{ g }} e_pj_{{ g }}
{%- if g == 7 and wave %}
wrdata {{ wave }} v(load) v(in)
{%- endif %}
* the RF content: peak-to-peak of the load voltage's component at the channel frequency, projected over the
* whole periods inside the same window (galop/metrics.py rf_vpp: a DC step that max-min counts has almost none)
linearize v(load)
let nper = floor(({{ t_to }} - {{ t_from }}) * {{ f_ghz }}e9)
let t1 = {{ t_from }} + nper / {{ f_ghz }}e9
let win = (time ge {{ t_from }}) * (time lt t1)
let ph = 2 * pi * {{ f_ghz }}e9 * time
let c1 = mean(v(load) * cos(ph) * win) / mean(win)
let s1 = mean(v(load) * sin(ph) * win) / mean(win)
let vf_{{ g }} = 4 * sqrt(c1 * c1 + s1 * s1)
print vf_{{ g }}
{%- endfor %}
.endc
.end

{#- GALOP delay cell: pseudo-differential current-starved stage (non-inverting per rail pair).
    ip -> on and in -> op through starved inverters: op follows ip, so a stage is non-inverting and the
    negative output `on` falls on every stage when a rising edge travels down the line (Wentzloff Fig 6.4.2).
    Starve devices: one footer NMOS and one header PMOS per stage, mirroring the line's 6b code DAC
    (cells/starve_bias): one small device on each virtual rail keeps ring and pulse modes alike (hand.py item 3).
    Cap bank: 2b binary-weighted cap_cmim on each output, to vss through a transmission gate (k, kb).
    Keeper: cross-coupled inverters on the starved rails (a keeper on the hard rails latches the ring).
    Mask gate: NAND2(mask, op) -> edge falls when on falls and mask=1; a dummy NAND2 loads on equally.
    `p` is a dict of sizes (galop/sizing.py); `name` the subckt name; `starve_scale` scales the starve legs
    (1.0 nominal; the planted fault uses 0.5 on one stage). Device lines use M/C prefixes for LVS. -#}
.subckt {{ name }} ip in op on vdd vss vbn vbp k0 k1 kb0 kb1 mask edge
* starved inverters (main path)
{{ X }}MNA op in vn vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPA op in vp vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng=1 m=1
{{ X }}MNB on ip vn vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPB on ip vp vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng=1 m=1
* starved keeper (holds op/on complementary; same virtual rails)
{{ X }}MNKA op on vn vss sg13_lv_nmos w={{ p.wkn }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MPKA op on vp vdd sg13_lv_pmos w={{ p.wkp }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MNKB on op vn vss sg13_lv_nmos w={{ p.wkn }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MPKB on op vp vdd sg13_lv_pmos w={{ p.wkp }}u l={{ p.lk }}u ng=1 m=1
* starve devices: mirror the line's code-DAC bias (vbn, vbp from galop_starve_bias)
{{ X }}MSN vn vbn vss vss sg13_lv_nmos w={{ (p.wsn * starve_scale)|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSP vp vbp vdd vdd sg13_lv_pmos w={{ (p.wsp * starve_scale)|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* 2b MIM cap bank on each output, bit j = 2^j unit caps to vss, connected through a transmission gate.
* The switch sits on the output side so an off cap hangs behind an off channel: a bottom-plate switch
* left the plate floating and the ring's history changed the stage delay by 20 % (first vs later laps).
{%- for j in range(2) %}
{%- if not (open_cap_bit is not none and open_cap_bit == j) %}
{{ X }}CA{{ j }} xa{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}CB{{ j }} xb{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{%- endif %}
{{ X }}MKNA{{ j }} op k{{ j }} xa{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.l }}u ng=1 m=1
{{ X }}MKPA{{ j }} op kb{{ j }} xa{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.l }}u ng=1 m=1
{{ X }}MKNB{{ j }} on k{{ j }} xb{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.l }}u ng=1 m=1
{{ X }}MKPB{{ j }} on kb{{ j }} xb{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.l }}u ng=1 m=1
{%- endfor %}
* mask gate NAND2(mask, op) -> edge ; dummy NAND2(vss, on) for equal load
{{ X }}MPM1 edge op vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPM2 edge mask vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MNM1 edge op xm vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MNM2 xm mask vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPD1 xdo on vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPD2 xdo vss vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MND1 xdo on xd vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.l }}u ng=1 m=1
{{ X }}MND2 xd vss vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.l }}u ng=1 m=1
.ends {{ name }}

{#- GALOP delay cell: two current-starved inverters in series (a non-inverting stage) with both outputs.
    a -> on (negative output, inverter A) -> op (positive output, inverter B). When a rising edge travels
    down the line every stage's `on` falls and `op` rises (Wentzloff Fig 6.4.2: the negative output edge).
    Why two inverters and not a pseudo-differential pair with a keeper: the pair is two interleaved
    single-ended chains held together only by the keeper; a keeper weak enough not to latch let the chains
    drift apart under mismatch (stage-to-stage sigma 4-8 %), a strong one made the stage slow. Here the
    pair is complementary by construction, and every stage holds one rising and one falling transition in both
    pulse mode and either ring lap, so the ring measures the same delay the pulse sees.
    Starve devices: a footer and a header per inverter mirroring the line's 6b code DAC (cells/starve_bias);
    one small device on each virtual rail keeps the delay free of code-dependent rail capacitance.
    Cap bank: 2b binary-weighted cap_cmim on each output to vss through a transmission gate (k, kb); the
    switch sits on the output side so an off cap hangs behind an off channel (a bottom-plate switch left
    a floating plate and the ring's history moved the delay by 20 %).
    Mask gate (the window gate): edge = NAND3(mask, op, late) with `late` = the `on` output of the stage two
    further down. `edge` falls when this stage's edge passes (op rises; mask=1) and rises again when the edge
    reaches stage k+2: an active-low window [t_k, t_k+2) of two stage delays. The combiners OR these windows
    (cells/combiner): a combiner that only ORs fixed-width windows needs no state and recovers between edges,
    which a toggle flip-flop clocked by edge pulses did not (issue 5 notes). op drives one NAND3 input here and
    `on` drives one NAND3 input of the stage two back, so both outputs of every stage see the same load.
    `p`: sizes (galop/sizing.py). `starve_scale`: starve width factor (0.5 in the planted fault).
    Device lines use M/C prefixes for LVS; X is prepended for simulation (kit devices are subcircuits). -#}
.subckt {{ name }} a on op vdd vss vbn vbp k0 k1 kb0 kb1 mask late edge
* inverter A: a -> on
{{ X }}MNA on a vna vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPA on a vpa vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng=1 m=1
{{ X }}MSNA vna vbn vss vss sg13_lv_nmos w={{ (p.wsn * starve_scale)|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSPA vpa vbp vdd vdd sg13_lv_pmos w={{ (p.wsp * starve_scale)|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* inverter B: on -> op
{{ X }}MNB op on vnb vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPB op on vpb vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng=1 m=1
{{ X }}MSNB vnb vbn vss vss sg13_lv_nmos w={{ (p.wsn * starve_scale)|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSPB vpb vbp vdd vdd sg13_lv_pmos w={{ (p.wsp * starve_scale)|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* 2b MIM cap bank on each output, bit j = 2^j unit caps, through a transmission gate
{%- for j in range(2) %}
{%- if not (open_cap_bit is not none and open_cap_bit == j) %}
{{ X }}CA{{ j }} xa{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}CB{{ j }} xb{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{%- endif %}
{{ X }}MKNA{{ j }} on k{{ j }} xa{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPA{{ j }} on kb{{ j }} xa{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKNB{{ j }} op k{{ j }} xb{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPB{{ j }} op kb{{ j }} xb{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{%- endfor %}
* window gate NAND3(mask, late, op) -> edge; op on the device next to the output (the timing input)
{{ X }}MPM1 edge op vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM2 edge mask vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM3 edge late vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM1 edge op xm1 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM2 xm1 late xm2 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM3 xm2 mask vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
.ends {{ name }}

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
    Mask gate (the window gate): edge = NAND3(mask, opd, lated) where opd is this stage's `op` through a
    two-inverter buffer and lated the `op` of the stage two further down through one inverter. `edge` falls when this stage's
    edge passes (op rises; mask=1) and rises again when the edge reaches stage k+2: an active-low window
    [t_k, t_k+2) of two stage delays (plus a constant buffer offset). The combiners OR these windows
    (cells/combiner): a combiner that only ORs fixed-width windows needs no state and recovers between edges,
    which a toggle flip-flop clocked by edge pulses did not (issue 5 notes).
    Why the buffers (session 3, measured): with op and on driving the NAND3 directly, a stage whose mask is 1
    saw the NAND's output swing through the gate-drain capacitance of its input devices (Miller) and was
    2.5 % slower than a masked-off stage (ring with all masks off vs pulse with all on, tt/27 C, 121.5 vs
    124.6 ps). The delay then depended on the mask pattern (pairs "1100" alternate it inside one pulse) and
    the ring, which runs with any masks, no longer measured the pulse's td. A minimum inverter always
    switches whatever the mask: op and on each see one such input in every mode.
    `mux`: the line's stage 0, whose inverter A is a starved AOI22 on = NOT(pa.pen + ra.ren) (ports pa pen ra
    ren instead of a): the ring's loop-back and the PRF clock enter the line through a gate with the same
    starve devices, cap bank and load as every stage, so the ring period is 64 stage delays plus only the
    AOI's stack penalty, which scales with the starve current (galop/sar.py: why the ring must track td).
    `p`: sizes (galop/sizing.py).
    Device lines use M/C prefixes for LVS; X is prepended for simulation (kit devices are subcircuits). -#}
{%- if mux %}
.subckt {{ name }} pa pen ra ren on op vdd vss vbn vbp k0 k1 kb0 kb1 mask late edge
* inverter A as a starved AOI22: on = NOT(pa.pen + ra.ren); the devices are the stage's own widths (the
* starve footer/header, not the stack, limits the current), so each input loads its driver like a stage input
{{ X }}MNA1 on pa xn1 vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MNA2 xn1 pen vna vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MNA3 on ra xn2 vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MNA4 xn2 ren vna vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA1 xp pa vpa vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA2 xp pen vpa vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA3 on ra xp vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA4 on ren xp vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{%- else %}
.subckt {{ name }} a on op vdd vss vbn vbp k0 k1 kb0 kb1 mask late edge
* inverter A: a -> on
{{ X }}MNA on a vna vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA on a vpa vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{%- endif %}
{{ X }}MSNA vna vbn vss vss sg13_lv_nmos w={{ p.wsn|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSPA vpa vbp vdd vdd sg13_lv_pmos w={{ p.wsp|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* inverter B: on -> op
{{ X }}MNB op on vnb vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPB op on vpb vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MSNB vnb vbn vss vss sg13_lv_nmos w={{ p.wsn|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSPB vpb vbp vdd vdd sg13_lv_pmos w={{ p.wsp|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* 2b MIM cap bank on each output, bit j = 2^j unit caps, through a transmission gate
{%- for j in range(2) %}
{{ X }}CA{{ j }} xa{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}CB{{ j }} xb{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}MKNA{{ j }} on k{{ j }} xa{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPA{{ j }} on kb{{ j }} xa{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKNB{{ j }} op k{{ j }} xb{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPB{{ j }} op kb{{ j }} xb{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
* plate clamp: an off bit's plate is held at vss (no floating node: with the plate left to the switches'
* leakage the Monte Carlo operating point failed at ss/0 C in 7 of 10 seeds, session 4)
{{ X }}MZA{{ j }} xa{{ j }} kb{{ j }} vss vss sg13_lv_nmos w={{ p.wz }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MZB{{ j }} xb{{ j }} kb{{ j }} vss vss sg13_lv_nmos w={{ p.wz }}u l={{ p.lsw }}u ng=1 m=1
{%- endfor %}
* mask-independent taps: a two-inverter buffer on op (-> opd, rises at this stage's edge) and one inverter
* on the late input (-> lated, falls at stage k+2's edge), so the window [t_k, t_k+2) is read on the same
* kind of node, op, at both ends. The late input is op<k+2> (session 5): it was on<k+2>, which falls half a
* stage before stage k+2's edge, so the window closed 8-29 ps early depending on the code and the combiners
* lost toggles at 4.05/4.65 GHz once the taps were resized; now both ends see a rising op through the same
* first inverter and the window is short only by the start path's second inverter (galop/combiner_bench.py
* TREE_BALANCED). The first inverter of each tap meets the starved stage's slow ramp, so its threshold
* mismatch over that slope is edge time (session 4, Monte Carlo with mismatch on one device group at a time:
* 4.45 % of 5.2 % sigma with 0.3/0.6 um): op rises at a line edge, so both first inverters are NMOS-strong
* (3.6/0.3 um), the start path's second one PMOS-strong.
{{ X }}MBN1 opx op vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBP1 opx op vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBN2 opd opx vss vss sg13_lv_nmos w={{ p.wb2n }}u l={{ p.l }}u ng=1 m=1
{{ X }}MBP2 opd opx vdd vdd sg13_lv_pmos w={{ p.wb2p }}u l={{ p.l }}u ng=1 m=1
{{ X }}MBN3 lated late vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBP3 lated late vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
* window gate NAND3(mask, lated, opd) -> edge; opd on the device next to the output (the timing input)
{{ X }}MPM1 edge opd vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM2 edge mask vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM3 edge lated vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM1 edge opd xm1 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM2 xm1 lated xm2 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM3 xm2 mask vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
.ends {{ name }}

{#- GALOP pseudo-differential delay stage (issue 14): ONE inversion per stage, both outputs.
    a -> on (inverter A) and ab -> op (inverter B). In a chain a = op<k-1>, ab = on<k-1>: the pair is
    non-inverting, so at every stage edge op rises and on falls, as the window gate and the combiners expect,
    and the ring closes over 64 stage delays exactly as before (galop/sar.py).
    Why one inversion: the two-inverter stage (cells/delay_cell) has a floor of ~72 ps at tt/27 C and
    ~1.7x that after extraction (docs/layout.md), so 4.65 GHz (107.5 ps) was out of reach at every corner.
    One inversion halves the gate count in the path; the keeper's contention takes part of it back.
    Keeper (MNK*/MPK*): cross-coupled between op and on, on the SAME starved rails, so it scales with the
    code like the inverters; without it the two single-ended chains (op of even stages + on of odd ones, and
    the other) would drift apart under mismatch (README: 4-8 % with a weak keeper in session 1).
    Shared starved rails: one footer (vn) and one header (vp) per stage. At an edge on falls through vn while
    op rises through vp: the two transitions never draw on the same rail, so a shared rail costs no delay
    and halves the starve devices (and the cell: the starve devices set the old cell's 73 x 34 um).
    Cap bank: 2b binary MIM on each output through a transmission gate, plate clamped to vss when off
    (no floating node: the ss/0 C Monte Carlo operating points failed with floating plates, session 4).
    Taps and window gate as the line's: edge = NAND3(mask, opd, lated), opd = op through two inverters,
    lated = late (op<k+2>) through one. `on` carries the same two first-tap inputs as op (dummies whose
    outputs drive nothing but themselves): op and on then see the same load, and the ring (both edge
    directions on both nodes) keeps tracking the pulse (kappa drifted 1 % with the corner when op carried
    two NMOS-strong taps and on none, docs/line.md).
    `p`: sizes (galop/sizing.py PD_SIZES). Device lines use M/C prefixes for LVS; X is prepended for simulation. -#}
.subckt {{ name }} a ab on op vdd vss vbn vbp k0 k1 kb0 kb1 mask lated opx edge
* starve footer and header shared by both inverters and the keeper
{{ X }}MSN vn vbn vss vss sg13_lv_nmos w={{ p.wsn|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSP vp vbp vdd vdd sg13_lv_pmos w={{ p.wsp|round(4) }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* inverter A: a -> on ; inverter B: ab -> op
{{ X }}MNA on a vn vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA on a vp vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MNB op ab vn vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPB op ab vp vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
* keeper: cross-coupled on the starved rails
{{ X }}MNK1 on op vn vss sg13_lv_nmos w={{ p.wkn }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MPK1 on op vp vdd sg13_lv_pmos w={{ p.wkp }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MNK2 op on vn vss sg13_lv_nmos w={{ p.wkn }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MPK2 op on vp vdd sg13_lv_pmos w={{ p.wkp }}u l={{ p.lk }}u ng=1 m=1
* 2b MIM cap bank on each output, bit j = 2^j unit caps, transmission-gate switch, plate clamp
{%- for j in range(2) %}
{{ X }}CA{{ j }} xa{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}CB{{ j }} xb{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}MKNA{{ j }} on k{{ j }} xa{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPA{{ j }} on kb{{ j }} xa{{ j }} vdd sg13_lv_pmos w={{ p.wswp * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKNB{{ j }} op k{{ j }} xb{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPB{{ j }} op kb{{ j }} xb{{ j }} vdd sg13_lv_pmos w={{ p.wswp * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MZA{{ j }} xa{{ j }} kb{{ j }} vss vss sg13_lv_nmos w={{ p.wz }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MZB{{ j }} xb{{ j }} kb{{ j }} vss vss sg13_lv_nmos w={{ p.wz }}u l={{ p.lsw }}u ng=1 m=1
{%- endfor %}
* taps on op: the first tap inverter (opx, also a port: it is stage k-2's window END, `lated` there) and the
* second (opd, the window START). op carries one tap and no late track: the late wire (two stage pitches) hangs
* on opx, a buffer output, not on the timing node.
{{ X }}MBN1 opx op vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBP1 opx op vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBN2 opd opx vss vss sg13_lv_nmos w={{ p.wb2n }}u l={{ p.l }}u ng=1 m=1
{{ X }}MBP2 opd opx vdd vdd sg13_lv_pmos w={{ p.wb2p }}u l={{ p.l }}u ng=1 m=1
* matching load on on: the first tap's inverter mirrored (onx drives nothing)
{{ X }}MDN1 onx on vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MDP1 onx on vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
* window gate NAND3(mask, lated, opd) -> edge (opd next to the output: the timing input)
{{ X }}MPM1 edge opd vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM2 edge mask vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM3 edge lated vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM1 edge opd xm1 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM2 xm1 lated xm2 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM3 xm2 mask vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
.ends {{ name }}

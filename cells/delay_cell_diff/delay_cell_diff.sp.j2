{#- CANDIDATE for issue 4 (not used by the line): one inversion per stage, pseudo-differential.
    a -> on (inverter A), ab -> op (inverter B), both starved as in cells/delay_cell; a cross-coupled keeper
    (MNK/MPK, on the same starved rails) holds on/op complementary. In a line, a = op<k-1>, ab = on<k-1>:
    the stage is non-inverting for the pair and every stage's op rises and on falls at its edge, so the
    window gate, the combiners and the benches would stay as they are. Why: the two-inverter stage of
    cells/delay_cell has a floor of ~72 ps at tt/27 C even with 8x the starve current, 95 ps with the
    wiring Magic extracts (galop/stage_floor.py), so after extraction 4.65 GHz (107.5 ps) is out of reach
    at ss/0 C. One inversion per stage halves the chain; the keeper's contention costs part of it back.
    Measured by galop/diff_probe.py (docs/line.md). Sizes: galop/sizing.py plus wkn/wkp/lk (keeper). -#}
.subckt {{ name }} a ab on op vdd vss vbn vbp k0 k1 kb0 kb1 mask late edge
* inverter A: a -> on ; inverter B: ab -> op ; each starved
{{ X }}MNA on a vna vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPA on a vpa vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MSNA vna vbn vss vss sg13_lv_nmos w={{ p.wsn }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSPA vpa vbp vdd vdd sg13_lv_pmos w={{ p.wsp }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MNB op ab vnb vss sg13_lv_nmos w={{ p.wn }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MPB op ab vpb vdd sg13_lv_pmos w={{ p.wp }}u l={{ p.l }}u ng={{ p.ngi }} m=1
{{ X }}MSNB vnb vbn vss vss sg13_lv_nmos w={{ p.wsn }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
{{ X }}MSPB vpb vbp vdd vdd sg13_lv_pmos w={{ p.wsp }}u l={{ p.ls }}u ng={{ p.ngs }} m=1
* keeper: cross-coupled, on the same starved rails
{{ X }}MNK1 on op vna vss sg13_lv_nmos w={{ p.wkn }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MPK1 on op vpa vdd sg13_lv_pmos w={{ p.wkp }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MNK2 op on vnb vss sg13_lv_nmos w={{ p.wkn }}u l={{ p.lk }}u ng=1 m=1
{{ X }}MPK2 op on vpb vdd sg13_lv_pmos w={{ p.wkp }}u l={{ p.lk }}u ng=1 m=1
{%- for j in range(2) %}
{{ X }}CA{{ j }} xa{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}CB{{ j }} xb{{ j }} vss cap_cmim w={{ p.cw }}u l={{ p.cl }}u m={{ 2**j }}
{{ X }}MKNA{{ j }} on k{{ j }} xa{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPA{{ j }} on kb{{ j }} xa{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKNB{{ j }} op k{{ j }} xb{{ j }} vss sg13_lv_nmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MKPB{{ j }} op kb{{ j }} xb{{ j }} vdd sg13_lv_pmos w={{ p.wsw * 2**j }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MZA{{ j }} xa{{ j }} kb{{ j }} vss vss sg13_lv_nmos w={{ p.wz }}u l={{ p.lsw }}u ng=1 m=1
{{ X }}MZB{{ j }} xb{{ j }} kb{{ j }} vss vss sg13_lv_nmos w={{ p.wz }}u l={{ p.lsw }}u ng=1 m=1
{%- endfor %}
{{ X }}MBN1 opx op vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBP1 opx op vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBN2 opd opx vss vss sg13_lv_nmos w={{ p.wb2n }}u l={{ p.l }}u ng=1 m=1
{{ X }}MBP2 opd opx vdd vdd sg13_lv_pmos w={{ p.wb2p }}u l={{ p.l }}u ng=1 m=1
{{ X }}MBN3 lated late vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MBP3 lated late vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MPM1 edge opd vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM2 edge mask vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MPM3 edge lated vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM1 edge opd xm1 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM2 xm1 lated xm2 vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MNM3 xm2 mask vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
.ends {{ name }}

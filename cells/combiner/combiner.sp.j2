{#- GALOP edge combiners, XOR and DB-BPSK mask select (Wentzloff 2007 Fig. 6.4.1-6.4.3, issue 5).
    One cell holds the two interleaved 15-input combiners, their XOR and the mask mux. Why one cell and not
    cells/xor/ apart: the XOR is one gate whose inputs are the two combiners' flip-flops, and the pulse
    timing depends on the two combiners being identical and meeting the XOR with equal wiring; a separate
    cell would hold two devices' worth of logic and a second set of ports to match.

    Combiners (toggle on FALLING input edges only). The line's masked edges edge<k> (NAND2(mask, op) of
    stage k) idle HIGH and FALL once per PRF rising edge when mask<k>=1; they rise again when the line
    resets (PRF clock low). Combiner A takes the even edges 2,4..30, B the odd edges 1,3..29 (first and
    last line stages unused). Per input a falling-edge pulse generator pb = NAND2(not edge, edge delayed and
    inverted by pg_n inverters, NAND form, active low): a falling edge gives a low pulse of about pg_n
    inverter delays, a rising (reset) edge gives none. The 15 pulses meet in four NAND4 and one NOR4 (the
    16th input tied off), so every edge reaches the combiner's clock ckn through parallel devices only (no
    position in a series stack: every input sees the same delay); the series stacks only end each pulse
    (NOR4 PMOS stack sized for it: with NOR4 first and 3-inverter pulses, tried first, the 4-high PMOS
    stack had not recovered by the next edge 2 td later). ckn falling clocks a toggle flip-flop (static
    master-slave, D = not Q) whose Q is the combiner output ca / cb.
    Why not a parity tree of XOR2 gates (tried first, 4 levels): an XOR's delay depends on its state and
    on which input moves ((1,1)->(0,1) waits for an input complement, (0,1)->(0,0) does not); 57 ps of
    difference per level at tt made the two combiners' toggles cross and the XOR swallowed half the edges.
    Reset / known state: rst = not arm (arm = the PRF clock) clears both flip-flops while the clock is low,
    so every pulse starts from ca = cb = 0 whatever the number of selected edges. pulse = AND(XOR(ca, cb),
    arm): the gate also hides the moment the reset clears the flip-flops (when N is odd both toggle back
    together), so pulses form only on the clock's rising edge. The XOR2 is an XNOR core plus an output
    inverter, its pull-up products split into (a,b)/(b,a) half stacks so it is symmetric in ca and cb.
    Mask select: mask<k> (k = 1..30, to the line's stage k) = sel ? r1_<k> : r0_<k> (AOI22 + inverter);
    the R0/R1 register bits enter as pins (registers are Verilog in the digital block). Masks of stages 0
    and 31 are not driven here (tie low in the tile).
    `s`: sizes (galop/combiner_bench.py SIZES). `stuck_mask`: planted fault, the mask path of that stage is
    stuck (its output inverter's input tied to vdd: mask = 0, that edge is never selected).
    Device lines use M prefixes for LVS; X is prepended for simulation (kit devices are subcircuits). -#}
{%- macro xor2(cname, k) %}
.subckt {{ cname }} a b y vdd vss
* local complements
{{ X }}MPIA ab a vdd vdd sg13_lv_pmos w={{ (s.xi_p * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.xi_p * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MNIA ab a vss vss sg13_lv_nmos w={{ (s.xi_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.xi_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MPIB bb b vdd vdd sg13_lv_pmos w={{ (s.xi_p * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.xi_p * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MNIB bb b vss vss sg13_lv_nmos w={{ (s.xi_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.xi_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
* XNOR core z: pull-up for a=b, each product as two half-width stacks in both orders (symmetric in a, b)
{{ X }}MP1 z a u1 vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP2 u1 b vdd vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP3 z b u2 vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP4 u2 a vdd vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP5 z ab u3 vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP6 u3 bb vdd vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP7 z bb u4 vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MP8 u4 ab vdd vdd sg13_lv_pmos w={{ (s.x_ph * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_ph * k) / s.wf)|round(0, 'ceil')|int }} m=1
* pull-down for a!=b: (a, bb) and (b, ab), mirror images of each other
{{ X }}MN1 z a d1 vss sg13_lv_nmos w={{ (s.x_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MN2 d1 bb vss vss sg13_lv_nmos w={{ (s.x_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MN3 z b d2 vss sg13_lv_nmos w={{ (s.x_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MN4 d2 ab vss vss sg13_lv_nmos w={{ (s.x_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.x_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
* output inverter: y = XOR(a, b); the core only drives this, the inverter drives the next level
{{ X }}MPO y z vdd vdd sg13_lv_pmos w={{ (s.xo_p * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.xo_p * k) / s.wf)|round(0, 'ceil')|int }} m=1
{{ X }}MNO y z vss vss sg13_lv_nmos w={{ (s.xo_n * k)|round(3) }}u l={{ s.l }}u ng={{ ((s.xo_n * k) / s.wf)|round(0, 'ceil')|int }} m=1
.ends {{ cname }}
{%- endmacro %}
{{ xor2('galop_cmb_xor2_f', s.k_f) }}

.subckt galop_cmb_mux r0 r1 sel selb mask vdd vss
* AOI22: y = NOT(sel.r1 + selb.r0); mask = NOT y
{{ X }}MPA1 t1 sel vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPA2 t1 r1 vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPB1 y selb t1 vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPB2 y r0 t1 vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNA1 y sel n1 vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNA2 n1 r1 vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNB1 y selb n2 vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNB2 n2 r0 vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPO mask y vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNO mask y vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_mux
{%- if stuck_mask is not none %}

.subckt galop_cmb_mux_stuck r0 r1 sel selb mask vdd vss
* planted fault: the same mux with its output inverter's input tied to vdd (mask stuck at 0)
{{ X }}MPA1 t1 sel vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPA2 t1 r1 vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPB1 y selb t1 vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPB2 y r0 t1 vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNA1 y sel n1 vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNA2 n1 r1 vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNB1 y selb n2 vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNB2 n2 r0 vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPO mask vdd vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNO mask vdd vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_mux_stuck
{%- endif %}

.subckt galop_cmb_inv a y vdd vss
{{ X }}MP y a vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN y a vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_inv

.subckt galop_cmb_pgen e pb vdd vss
* falling-edge pulse, active low: pb = NAND2(n1, dd), n1 = not e, dd = n1 delayed and inverted by pg_n (odd)
* inverters: a falling e gives a low pulse of about pg_n inverter delays; a rising e gives none
{{ X }}MPI n1 e vdd vdd sg13_lv_pmos w={{ s.pd_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNI n1 e vss vss sg13_lv_nmos w={{ s.pd_n }}u l={{ s.l }}u ng=1 m=1
{%- for i in range(s.pg_n) %}
{{ X }}MPD{{ i }} {{ 'dl%d' % i if i < s.pg_n - 1 else 'dd' }} {{ 'n1' if i == 0 else 'dl%d' % (i - 1) }} vdd vdd sg13_lv_pmos w={{ s.pd_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MND{{ i }} {{ 'dl%d' % i if i < s.pg_n - 1 else 'dd' }} {{ 'n1' if i == 0 else 'dl%d' % (i - 1) }} vss vss sg13_lv_nmos w={{ s.pd_n }}u l={{ s.l }}u ng=1 m=1
{%- endfor %}
{{ X }}MP1 pb n1 vdd vdd sg13_lv_pmos w={{ s.pn_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 pb dd vdd vdd sg13_lv_pmos w={{ s.pn_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN1 pb n1 x1 vss sg13_lv_nmos w={{ s.pn_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 x1 dd vss vss sg13_lv_nmos w={{ s.pn_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_pgen

.subckt galop_cmb_nor4 a b c d y vdd vss
* active (falling) output through one of four parallel NMOS; the PMOS stack only ends the pulse
{{ X }}MP1 x1 a vdd vdd sg13_lv_pmos w={{ s.r4_p }}u l={{ s.l }}u ng={{ s.r4_ngp }} m=1
{{ X }}MP2 x2 b x1 vdd sg13_lv_pmos w={{ s.r4_p }}u l={{ s.l }}u ng={{ s.r4_ngp }} m=1
{{ X }}MP3 x3 c x2 vdd sg13_lv_pmos w={{ s.r4_p }}u l={{ s.l }}u ng={{ s.r4_ngp }} m=1
{{ X }}MP4 y d x3 vdd sg13_lv_pmos w={{ s.r4_p }}u l={{ s.l }}u ng={{ s.r4_ngp }} m=1
{{ X }}MN1 y a vss vss sg13_lv_nmos w={{ s.r4_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 y b vss vss sg13_lv_nmos w={{ s.r4_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN3 y c vss vss sg13_lv_nmos w={{ s.r4_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN4 y d vss vss sg13_lv_nmos w={{ s.r4_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_nor4

.subckt galop_cmb_nand4 a b c d y vdd vss
* active (rising) output through one of four parallel PMOS; the NMOS stack only ends the pulse
{{ X }}MP1 y a vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 y b vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP3 y c vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP4 y d vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN1 y a x1 vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng={{ s.n4_ngn }} m=1
{{ X }}MN2 x1 b x2 vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng={{ s.n4_ngn }} m=1
{{ X }}MN3 x2 c x3 vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng={{ s.n4_ngn }} m=1
{{ X }}MN4 x3 d vss vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng={{ s.n4_ngn }} m=1
.ends galop_cmb_nand4

.subckt galop_cmb_tff ckn rst q vdd vss
* toggle flip-flop on ckn falling (ck = not ckn rising), cleared by rst: static master-slave, transmission gates, D = not Q.
* master transparent while ck=0 (m <- qb), slave while ck=1 (s <- mb); q = NOR2(s, rst) = m sampled.
{{ X }}MPC ck ckn vdd vdd sg13_lv_pmos w={{ s.t_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNC ck ckn vss vss sg13_lv_nmos w={{ s.t_n }}u l={{ s.l }}u ng=1 m=1
* master: TG1 (qb -> m, ck=0), mb = NOR2(m, rst), keeper INV(mb) -> TG2 (ck=1) -> m
{{ X }}MN1 m ckn qb vss sg13_lv_nmos w={{ s.t_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP1 m ck qb vdd sg13_lv_pmos w={{ s.t_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPM1 xm1 rst vdd vdd sg13_lv_pmos w={{ s.t_pn }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPM2 mb m xm1 vdd sg13_lv_pmos w={{ s.t_pn }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNM1 mb m vss vss sg13_lv_nmos w={{ s.t_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNM2 mb rst vss vss sg13_lv_nmos w={{ s.t_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPK1 mk mb vdd vdd sg13_lv_pmos w={{ s.k_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNK1 mk mb vss vss sg13_lv_nmos w={{ s.k_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 m ck mk vss sg13_lv_nmos w={{ s.k_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 m ckn mk vdd sg13_lv_pmos w={{ s.k_p }}u l={{ s.l }}u ng=1 m=1
* slave: TG3 (mb -> s, ck=1), q = NOR2(s, rst), keeper INV(q) -> TG4 (ck=0) -> s
{{ X }}MN3 s ck mb vss sg13_lv_nmos w={{ s.t_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP3 s ckn mb vdd sg13_lv_pmos w={{ s.t_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPS1 xs1 rst vdd vdd sg13_lv_pmos w={{ s.t_pq }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPS2 q s xs1 vdd sg13_lv_pmos w={{ s.t_pq }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNS1 q s vss vss sg13_lv_nmos w={{ s.t_nq }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNS2 q rst vss vss sg13_lv_nmos w={{ s.t_nq }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPK2 sk q vdd vdd sg13_lv_pmos w={{ s.k_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNK2 sk q vss vss sg13_lv_nmos w={{ s.k_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN4 s ckn sk vss sg13_lv_nmos w={{ s.k_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP4 s ck sk vdd sg13_lv_pmos w={{ s.k_p }}u l={{ s.l }}u ng=1 m=1
* qb = not q (D of the master)
{{ X }}MPQ qb q vdd vdd sg13_lv_pmos w={{ s.t_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNQ qb q vss vss sg13_lv_nmos w={{ s.t_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_tff

.subckt galop_cmb_selbuf sel selp selb vdd vss
* sel -> selb -> selp (the mux bank's select and its complement, both buffered)
{{ X }}MP1 selb sel vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN1 selb sel vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 selp selb vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 selp selb vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_selbuf

.subckt galop_cmb_gate x arm pulse vdd vss
* pulse = AND(x, arm): NAND2 + inverter sized to drive the output driver's input NAND
{{ X }}MPA g x vdd vdd sg13_lv_pmos w={{ s.g_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPB g arm vdd vdd sg13_lv_pmos w={{ s.g_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNA g x gn vss sg13_lv_nmos w={{ s.g_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNB gn arm vss vss sg13_lv_nmos w={{ s.g_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPO pulse g vdd vdd sg13_lv_pmos w={{ s.o_p }}u l={{ s.l }}u ng={{ s.o_ngp }} m=1
{{ X }}MNO pulse g vss vss sg13_lv_nmos w={{ s.o_n }}u l={{ s.l }}u ng={{ s.o_ngn }} m=1
.ends galop_cmb_gate

.subckt {{ name }} sel arm pulse vdd vss
+ {% for k in range(1, 31) %}edge{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r0_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r1_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}mask{{ k }} {% endfor %}
* arm -> rst (clears both flip-flops while the PRF clock is low)
XR arm rst vdd vss galop_cmb_inv
{%- for side, first in (('a', 2), ('b', 1)) %}
* combiner {{ side|upper }}: edges {{ first }},{{ first + 2 }}..{{ first + 28 }}
{%- for j in range(15) %}
XP{{ side|upper }}{{ j }} edge{{ first + 2 * j }} p{{ side }}{{ j }} vdd vss galop_cmb_pgen
{%- endfor %}
{%- for g in range(4) %}
XQ{{ side|upper }}{{ g }} {% for i in range(4) %}{{ 'p%s%d' % (side, 4 * g + i) if 4 * g + i < 15 else 'vdd' }} {% endfor %}g{{ side }}{{ g }} vdd vss galop_cmb_nand4
{%- endfor %}
XO{{ side|upper }} g{{ side }}0 g{{ side }}1 g{{ side }}2 g{{ side }}3 ckn{{ side }} vdd vss galop_cmb_nor4
XT{{ side|upper }} ckn{{ side }} rst c{{ side }} vdd vss galop_cmb_tff
{%- endfor %}
* XOR of the two combiners, and the PRF gate
XX ca cb x vdd vss galop_cmb_xor2_f
XG x arm pulse vdd vss galop_cmb_gate
* mask select R0/R1 per stage
XSB sel selp selb vdd vss galop_cmb_selbuf
{%- for k in range(1, 31) %}
XM{{ k }} r0_{{ k }} r1_{{ k }} selp selb mask{{ k }} vdd vss {{ 'galop_cmb_mux_stuck' if k == stuck_mask else 'galop_cmb_mux' }}
{%- endfor %}
.ends {{ name }}

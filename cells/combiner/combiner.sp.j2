{#- GALOP edge combiners, XOR and DB-BPSK mask select (Wentzloff 2007 Fig. 6.4.1-6.4.3, issue 5).

    Inputs: the line's window edges edge<k> (cells/delay_cell: NAND3(mask<k>, op<k>, on<k+2>)), ACTIVE LOW
    from t_k (the launched edge reaches stage k) to t_k+2 (it reaches stage k+2) when mask<k> = 1, idle high.
    The line launches an edge only on the PRF clock's rising edge; the clock's falling edge sends the
    opposite edge down the line, for which op<k> falls and no window opens, so nothing here needs a reset.

    Why OR of windows (stateless) and not the paper's toggling combiners: a combiner that toggles on every
    selected falling edge needs state; three state-holding designs failed on this kit (docs/combiner.md):
    XOR parity trees (state-dependent delay, 57 ps per level, toggles crossed), and a toggle flip-flop
    clocked by an OR of edge pulses (the pulse network did not recover between edges 2 td apart). An OR of
    fixed-width windows has no state: each input returns to idle by itself two stage delays after it fired.
    Combiner A = OR of the even-k windows, B = OR of the odd-k windows, k = 1..30 (stages 0 and 31 unused).
    Mask encoding (the digital block's R0/R1): pairs "1100 1100 ..." from a start stage s, i.e. mask<k> = 1
    for k = s, s+1, s+4, s+5, ...: A is high in [t_s, t_s+2), [t_s+4, t_s+6) ..., B in [t_s+1, t_s+3) ...,
    so XOR(A, B) toggles at EVERY edge t_s, t_s+1, ...: a burst of 4P edges (2P RF cycles of period 2 td)
    for P pairs. Only even cycle counts are possible (each window contributes two toggles 2 td apart).
    R1 = R0 shifted by one stage starts the burst one stage later: a half-RF-period shift (DB-BPSK).

    Trees (balanced: every window passes the same gates): per combiner four first-level NAND4 (active-low
    windows in, g = high when one of its windows is open; the 16th input tied to vdd = idle), an inverter
    on each (gb), and a second-level NAND4 of the four gb: output cA = A. The lead's first sketch was
    NAND4 -> NOR4 (= NOT A); simulated at tt/27 with td = 105 ps the NOR4's 4-high PMOS stack (the window
    END) and the NAND4's single 1 um PMOS driving the NOR4's wide inputs gave 150 ps slopes on nA/nB,
    narrower pulses at each level and a lost first window: the inverter level restores the slope and puts
    the second level's stack on NMOS. Latency does not matter (common to every toggle); slopes and the
    start/end delay difference do (they set the half-period pattern).
    A window's START goes through parallel devices only (first NAND4 PMOS, inverter NMOS, second NAND4
    PMOS); its END goes through the series stacks (NAND4 NMOS at both levels), so the end delay depends on
    the stack position: measured by the bench (galop/combiner_bench.py: start/end delay spread over the
    windows) and reported in docs/combiner.md. Input order: position-major (galop/combiner_bench.py
    tree_order): the windows of one R0/R1 pair sit at the same stack position in A and B.
    XOR(cA, cB): input buffers, a skew-matched true/complement pair per input, an XNOR core of split stacks
    and three inverters (fan-out ~3) that drive `pulse` (the output driver's input NAND); the comments in
    galop_cmb_xor2 give the measured reason for each. No PRF gate: without state there is no reset glitch
    to hide, and the line already launches only on the PRF clock's rising edge.

    Mask select: mask<k> (k = 1..30, to the line's stage k) = sel ? r1_<k> : r0_<k> (AOI22 + inverter);
    the R0/R1 register bits enter as pins (registers are Verilog in the digital block). Masks of stages 0
    and 31 are not driven here (tie low in the tile).
    `s`: sizes (galop/combiner_bench.py SIZES). `stuck_mask`: planted fault, the mask path of that stage
    stuck at 0 (its output inverter's input tied to vdd: that window never opens).
    Device lines use M prefixes for LVS; X is prepended for simulation (kit devices are subcircuits). -#}
{%- macro fing(w) %}{{ (w / s.wf)|round(0, 'ceil')|int }}{% endmacro %}
.subckt galop_cmb_xor2 a b y vdd vss
* input buffers: two inverters per input (a -> a1 -> a2), so the complement pair below sees fast slopes;
* without them the second NAND4 drove the pair and the core directly with 100-150 ps slopes, and the
* inverter and the transmission gate switched at different points of those slopes: up to 50 ps of skew
{{ X }}MPBA1 a1 a vdd vdd sg13_lv_pmos w={{ s.xb1_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNBA1 a1 a vss vss sg13_lv_nmos w={{ s.xb1_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPBA2 a2 a1 vdd vdd sg13_lv_pmos w={{ s.xb2_p }}u l={{ s.l }}u ng={{ fing(s.xb2_p) }} m=1
{{ X }}MNBA2 a2 a1 vss vss sg13_lv_nmos w={{ s.xb2_n }}u l={{ s.l }}u ng={{ fing(s.xb2_n) }} m=1
{{ X }}MPBB1 b1 b vdd vdd sg13_lv_pmos w={{ s.xb1_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNBB1 b1 b vss vss sg13_lv_nmos w={{ s.xb1_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPBB2 b2 b1 vdd vdd sg13_lv_pmos w={{ s.xb2_p }}u l={{ s.l }}u ng={{ fing(s.xb2_p) }} m=1
{{ X }}MNBB2 b2 b1 vss vss sg13_lv_nmos w={{ s.xb2_n }}u l={{ s.l }}u ng={{ fing(s.xb2_n) }} m=1
* skew-matched true/complement pairs: ab = INV(a2) and ad = a2 through an always-on transmission gate
* sized to the inverter's delay, so every core transition sees one stage after its input moved. With the
* core on a/b directly, transitions needing a complement (a rises with b = 1, b falls with a = 1) came
* 60 ps after the direct ones and the XOR swallowed the one-td pulse between them (tt/27, td = 107 ps).
{{ X }}MPIA ab a2 vdd vdd sg13_lv_pmos w={{ s.xi_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNIA ab a2 vss vss sg13_lv_nmos w={{ s.xi_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPIB bb b2 vdd vdd sg13_lv_pmos w={{ s.xi_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNIB bb b2 vss vss sg13_lv_nmos w={{ s.xi_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNTA ad vdd a2 vss sg13_lv_nmos w={{ s.xt_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPTA ad vss a2 vdd sg13_lv_pmos w={{ s.xt_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNTB bd vdd b2 vss sg13_lv_nmos w={{ s.xt_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MPTB bd vss b2 vdd sg13_lv_pmos w={{ s.xt_p }}u l={{ s.l }}u ng=1 m=1
* XNOR core z. Every product is two half-width stacks in both orders: the device that switches last
* must sit next to z (a switching device at the bottom of a stack must also discharge the stack node:
* z's low pulse then reached only 0.33 V at td = 107 ps), and the order of the burst's states differs
* between R0 ((0,0)->(0,1)->(1,1)->(1,0): B leads) and R1 (A leads), so both orders are present.
* pull-up for a = b
{{ X }}MP1 z ad u1 vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 u1 bd vdd vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP3 z bd u2 vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP4 u2 ad vdd vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP5 z ab u3 vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP6 u3 bb vdd vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP7 z bb u4 vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP8 u4 ab vdd vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
* pull-down for a != b
{{ X }}MN1 z ad d1 vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 d1 bb vss vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN3 z bb d2 vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN4 d2 ad vss vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN5 z bd d3 vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN6 d3 ab vss vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN7 z ab d4 vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN8 d4 bd vss vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
* The second stack of each product is 0.02 um wider: with equal widths the kit LVS matched the two stacks'
* middle nodes ambiguously (MatchWithWarning). Likewise the symmetry breaker: the cell is symmetric in (a, ad, ab) <-> (b, bd, bb), and the kit LVS matched the
* mirror-image stack nodes ambiguously (MatchWithWarning). A minimum NMOS gate on ad (source and drain on
* vss, 0.15 x 0.13 um: about 0.2 fF, under 1 % of ad's load) tells a from b.
{{ X }}MSB vss ad vss vss sg13_lv_nmos w=0.15u l={{ s.l }}u ng=1 m=1
* output buffer: three inverters at fan-out ~3 (z -> y1 -> y2 -> y = XOR(a, b)) into the driver's input;
* the XOR must pass pulses of one stage delay, so its slopes count, not its latency
{{ X }}MPO1 y1 z vdd vdd sg13_lv_pmos w={{ s.xo1_p }}u l={{ s.l }}u ng={{ fing(s.xo1_p) }} m=1
{{ X }}MNO1 y1 z vss vss sg13_lv_nmos w={{ s.xo1_n }}u l={{ s.l }}u ng={{ fing(s.xo1_n) }} m=1
{{ X }}MPO2 y2 y1 vdd vdd sg13_lv_pmos w={{ s.xo2_p }}u l={{ s.l }}u ng={{ fing(s.xo2_p) }} m=1
{{ X }}MNO2 y2 y1 vss vss sg13_lv_nmos w={{ s.xo2_n }}u l={{ s.l }}u ng={{ fing(s.xo2_n) }} m=1
{{ X }}MPO y y2 vdd vdd sg13_lv_pmos w={{ s.xo_p }}u l={{ s.l }}u ng={{ fing(s.xo_p) }} m=1
{{ X }}MNO y y2 vss vss sg13_lv_nmos w={{ s.xo_n }}u l={{ s.l }}u ng={{ fing(s.xo_n) }} m=1
.ends galop_cmb_xor2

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

.subckt galop_cmb_nand4 a b c d y vdd vss
* window start (an input falls): one of four parallel PMOS; window end (it rises): the NMOS stack (a at the output)
{{ X }}MP1 y a vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 y b vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP3 y c vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP4 y d vdd vdd sg13_lv_pmos w={{ s.n4_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN1 y a x1 vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 x1 b x2 vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN3 x2 c x3 vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN4 x3 d vss vss sg13_lv_nmos w={{ s.n4_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_nand4

.subckt galop_cmb_nand4o a b c d y vdd vss
* second level: active-low inputs; window start (an input falls): one of four parallel PMOS; end: the NMOS stack
{{ X }}MP1 y a vdd vdd sg13_lv_pmos w={{ s.o4_p }}u l={{ s.l }}u ng={{ fing(s.o4_p) }} m=1
{{ X }}MP2 y b vdd vdd sg13_lv_pmos w={{ s.o4_p }}u l={{ s.l }}u ng={{ fing(s.o4_p) }} m=1
{{ X }}MP3 y c vdd vdd sg13_lv_pmos w={{ s.o4_p }}u l={{ s.l }}u ng={{ fing(s.o4_p) }} m=1
{{ X }}MP4 y d vdd vdd sg13_lv_pmos w={{ s.o4_p }}u l={{ s.l }}u ng={{ fing(s.o4_p) }} m=1
{{ X }}MN1 y a x1 vss sg13_lv_nmos w={{ s.o4_n }}u l={{ s.l }}u ng={{ fing(s.o4_n) }} m=1
{{ X }}MN2 x1 b x2 vss sg13_lv_nmos w={{ s.o4_n }}u l={{ s.l }}u ng={{ fing(s.o4_n) }} m=1
{{ X }}MN3 x2 c x3 vss sg13_lv_nmos w={{ s.o4_n }}u l={{ s.l }}u ng={{ fing(s.o4_n) }} m=1
{{ X }}MN4 x3 d vss vss sg13_lv_nmos w={{ s.o4_n }}u l={{ s.l }}u ng={{ fing(s.o4_n) }} m=1
.ends galop_cmb_nand4o

.subckt galop_cmb_binv a y vdd vss
* between the levels: restores the slope of the first NAND4's output (its rise comes through one PMOS)
{{ X }}MP y a vdd vdd sg13_lv_pmos w={{ s.b_p }}u l={{ s.l }}u ng={{ fing(s.b_p) }} m=1
{{ X }}MN y a vss vss sg13_lv_nmos w={{ s.b_n }}u l={{ s.l }}u ng={{ fing(s.b_n) }} m=1
.ends galop_cmb_binv

.subckt galop_cmb_selbuf sel selp selb vdd vss
* sel -> selb -> selp (the mux bank's select and its complement, both buffered)
{{ X }}MP1 selb sel vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN1 selb sel vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 selp selb vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 selp selb vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_selbuf

.subckt {{ name }} sel pulse vdd vss
+ {% for k in range(1, 31) %}edge{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r0_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r1_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}mask{{ k }} {% endfor %}
{%- for side in ('a', 'b') %}
{%- set ins = tree[side] %}
* combiner {{ side|upper }}: windows {{ ins|reject('none')|join(',') }} (stack order per NAND4, output first; none = idle tie)
{%- for g in range(4) %}
XQ{{ side|upper }}{{ g }} {% for i in range(4) %}{{ 'edge%d' % ins[4 * g + i] if ins[4 * g + i] is not none else 'vdd' }} {% endfor %}g{{ side }}{{ g }} vdd vss galop_cmb_nand4
{%- endfor %}
{%- for g in range(4) %}
XI{{ side|upper }}{{ g }} g{{ side }}{{ g }} gb{{ side }}{{ g }} vdd vss galop_cmb_binv
{%- endfor %}
XO{{ side|upper }} {% for g in l2_order[side] %}gb{{ side }}{{ g }} {% endfor %}c{{ side }} vdd vss galop_cmb_nand4o
{%- endfor %}
* XOR of the two combiners drives the output
XX ca cb pulse vdd vss galop_cmb_xor2
* mask select R0/R1 per stage
XSB sel selp selb vdd vss galop_cmb_selbuf
{%- for k in range(1, 31) %}
XM{{ k }} r0_{{ k }} r1_{{ k }} selp selb mask{{ k }} vdd vss {{ 'galop_cmb_mux_stuck' if k == stuck_mask else 'galop_cmb_mux' }}
{%- endfor %}
.ends {{ name }}

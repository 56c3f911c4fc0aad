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

    Trees (balanced, symmetric: every window passes the same gates in the same stack positions): per combiner
    a tree of 2-input gates NAND2 -> NOR2 -> NAND2 -> NOR2 over 16 leaves (15 windows + one input tied idle
    high), each gate's stack drawn in both input orders (galop_cmb_t1..t4). Output w = NOT(A) (active low).
    History: NAND4 -> INV -> NAND4 trees (commit a01114f) had a 27 ps step between first-level stack positions
    and a 22 ps period-8 pattern from the second level; they pulled the pulse centre 25-63 MHz low
    (docs/combiner.md). A window's START goes through parallel devices only (NAND2 PMOS, NOR2 NMOS at every
    level); its END goes through the stacks. The stacks are sized weak on purpose (galop/combiner_bench.py
    SIZES): the line's window closes early (its end comes from on<k+2>, half a stage before stage k+2's edge:
    14-50 ps short of 2 td over corners and codes), and a fixed skew of the tree absorbs the middle of that
    range (docs/combiner.md: the rest is a request to the line).
    XOR(wA, wB) (= XOR(A, B)): input buffers, a skew-matched true/complement pair per input, an XNOR core of split stacks
    and three inverters (fan-out ~3) that drive `pulse` (the output driver's input NAND); the comments in
    galop_cmb_xor2 give the measured reason for each. No PRF gate: without state there is no reset glitch
    to hide, and the line already launches only on the PRF clock's rising edge.

    Mask select: mask<k> (k = 1..30, to the line's stage k) = sel ? r1_<k> : r0_<k> (AOI22 + inverter);
    the R0/R1 register bits enter as pins (registers are Verilog in the digital block). Masks of stages 0
    and 31 are not driven here (tie low in the tile).
    `s`: sizes (galop/combiner_bench.py SIZES). (No fault options: the planted stuck mask is a patch on a copy,
    tests/faults/combiner_stuck.patch.)
    Device lines use M prefixes for LVS; X is prepended for simulation (kit devices are subcircuits). -#}
{%- macro fing(w) %}{{ (w / s.wf)|round(0, 'ceil')|int }}{% endmacro %}
.subckt galop_cmb_xor2 a b y vdd vss
{#- options (sizing runs): xb2_n = 0 drops the second input inverter (both inputs then enter inverted: XOR
    unchanged); xo2_n = 0 drops the middle output inverter (the core then swaps bd/bb to stay an XNOR of the
    output's polarity). The signed-off sizes use both. #}
{%- set a2 = 'a2' if s.xb2_n else 'a1' %}{%- set BT = 'bd' if s.xo2_n else 'bb' %}{%- set BC = 'bb' if s.xo2_n else 'bd' %}{%- set b2 = 'b2' if s.xb2_n else 'b1' %}
* input buffers: two inverters per input (a -> a1 -> a2), so the complement pair below sees fast slopes;
* without them the second NAND4 drove the pair and the core directly with 100-150 ps slopes, and the
* inverter and the transmission gate switched at different points of those slopes: up to 50 ps of skew
{{ X }}MPBA1 a1 a vdd vdd sg13_lv_pmos w={{ s.xb1_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNBA1 a1 a vss vss sg13_lv_nmos w={{ s.xb1_n }}u l={{ s.l }}u ng=1 m=1
{%- if s.xb2_n %}
{{ X }}MPBA2 a2 a1 vdd vdd sg13_lv_pmos w={{ s.xb2_p }}u l={{ s.l }}u ng={{ fing(s.xb2_p) }} m=1
{{ X }}MNBA2 a2 a1 vss vss sg13_lv_nmos w={{ s.xb2_n }}u l={{ s.l }}u ng={{ fing(s.xb2_n) }} m=1
{%- endif %}
{{ X }}MPBB1 b1 b vdd vdd sg13_lv_pmos w={{ s.xb1_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MNBB1 b1 b vss vss sg13_lv_nmos w={{ s.xb1_n }}u l={{ s.l }}u ng=1 m=1
{%- if s.xb2_n %}
{{ X }}MPBB2 b2 b1 vdd vdd sg13_lv_pmos w={{ s.xb2_p }}u l={{ s.l }}u ng={{ fing(s.xb2_p) }} m=1
{{ X }}MNBB2 b2 b1 vss vss sg13_lv_nmos w={{ s.xb2_n }}u l={{ s.l }}u ng={{ fing(s.xb2_n) }} m=1
{%- endif %}
* skew-matched true/complement pairs: ab = INV(a2) and ad = a2 through an always-on transmission gate
* sized to the inverter's delay, so every core transition sees one stage after its input moved. With the
* core on a/b directly, transitions needing a complement (a rises with b = 1, b falls with a = 1) came
* 60 ps after the direct ones and the XOR swallowed the one-td pulse between them (tt/27, td = 107 ps).
{{ X }}MPIA ab {{ a2 }} vdd vdd sg13_lv_pmos w={{ s.xi_p }}u l={{ s.l }}u ng={{ fing(s.xi_p) }} m=1
{{ X }}MNIA ab {{ a2 }} vss vss sg13_lv_nmos w={{ s.xi_n }}u l={{ s.l }}u ng={{ fing(s.xi_n) }} m=1
{{ X }}MPIB bb {{ b2 }} vdd vdd sg13_lv_pmos w={{ s.xi_p }}u l={{ s.l }}u ng={{ fing(s.xi_p) }} m=1
{{ X }}MNIB bb {{ b2 }} vss vss sg13_lv_nmos w={{ s.xi_n }}u l={{ s.l }}u ng={{ fing(s.xi_n) }} m=1
{{ X }}MNTA ad vdd {{ a2 }} vss sg13_lv_nmos w={{ s.xt_n }}u l={{ s.l }}u ng={{ fing(s.xt_n) }} m=1
{{ X }}MPTA ad vss {{ a2 }} vdd sg13_lv_pmos w={{ s.xt_p }}u l={{ s.l }}u ng={{ fing(s.xt_p) }} m=1
{{ X }}MNTB bd vdd {{ b2 }} vss sg13_lv_nmos w={{ s.xt_n }}u l={{ s.l }}u ng={{ fing(s.xt_n) }} m=1
{{ X }}MPTB bd vss {{ b2 }} vdd sg13_lv_pmos w={{ s.xt_p }}u l={{ s.l }}u ng={{ fing(s.xt_p) }} m=1
* XNOR core z. Every product is two half-width stacks in both orders: the device that switches last
* must sit next to z (a switching device at the bottom of a stack must also discharge the stack node:
* z's low pulse then reached only 0.33 V at td = 107 ps), and the order of the burst's states differs
* between R0 ((0,0)->(0,1)->(1,1)->(1,0): B leads) and R1 (A leads), so both orders are present.
* pull-up for a = b
{{ X }}MP1 z ad u1 vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 u1 {{ BT }} vdd vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP3 z {{ BT }} u2 vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP4 u2 ad vdd vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP5 z ab u3 vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP6 u3 {{ BC }} vdd vdd sg13_lv_pmos w={{ s.x_ph }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP7 z {{ BC }} u4 vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP8 u4 ab vdd vdd sg13_lv_pmos w={{ (s.x_ph + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
* pull-down for a != b
{{ X }}MN1 z ad d1 vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 d1 {{ BC }} vss vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN3 z {{ BC }} d2 vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN4 d2 ad vss vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN5 z {{ BT }} d3 vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN6 d3 ab vss vss sg13_lv_nmos w={{ s.x_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN7 z ab d4 vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN8 d4 {{ BT }} vss vss sg13_lv_nmos w={{ (s.x_n + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
* The second stack of each product is 0.02 um wider: with equal widths the kit LVS matched the two stacks'
* middle nodes ambiguously (MatchWithWarning). Likewise the symmetry breaker: the cell is symmetric in (a, ad, ab) <-> (b, bd, bb), and the kit LVS matched the
* mirror-image stack nodes ambiguously (MatchWithWarning). A minimum NMOS gate on ad (source and drain on
* vss, 0.15 x 0.13 um: about 0.2 fF, under 1 % of ad's load) tells a from b.
{{ X }}MSB vss ad vss vss sg13_lv_nmos w=0.15u l={{ s.l }}u ng=1 m=1
* output buffer: three inverters at fan-out ~3 (z -> y1 -> y2 -> y = XOR(a, b)) into the driver's input;
* the XOR must pass pulses of one stage delay, so its slopes count, not its latency
{{ X }}MPO1 y1 z vdd vdd sg13_lv_pmos w={{ s.xo1_p }}u l={{ s.l }}u ng={{ fing(s.xo1_p) }} m=1
{{ X }}MNO1 y1 z vss vss sg13_lv_nmos w={{ s.xo1_n }}u l={{ s.l }}u ng={{ fing(s.xo1_n) }} m=1
{%- if s.xo2_n %}
{{ X }}MPO2 y2 y1 vdd vdd sg13_lv_pmos w={{ s.xo2_p }}u l={{ s.l }}u ng={{ fing(s.xo2_p) }} m=1
{{ X }}MNO2 y2 y1 vss vss sg13_lv_nmos w={{ s.xo2_n }}u l={{ s.l }}u ng={{ fing(s.xo2_n) }} m=1
{{ X }}MPO y y2 vdd vdd sg13_lv_pmos w={{ s.xo_p }}u l={{ s.l }}u ng={{ fing(s.xo_p) }} m=1
{{ X }}MNO y y2 vss vss sg13_lv_nmos w={{ s.xo_n }}u l={{ s.l }}u ng={{ fing(s.xo_n) }} m=1
{%- else %}
{{ X }}MPO y y1 vdd vdd sg13_lv_pmos w={{ s.xo_p }}u l={{ s.l }}u ng={{ fing(s.xo_p) }} m=1
{{ X }}MNO y y1 vss vss sg13_lv_nmos w={{ s.xo_n }}u l={{ s.l }}u ng={{ fing(s.xo_n) }} m=1
{%- endif %}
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


{#- one symmetric 2-input gate: kind nand (PMOS parallel, NMOS two half stacks in both orders) or nor -#}
{%- macro gate2(n, kind, a, b, y, wp, wn) %}
{%- if kind == 'nand' %}
{{ X }}MP{{ n }}A {{ y }} {{ a }} vdd vdd sg13_lv_pmos w={{ wp }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP{{ n }}B {{ y }} {{ b }} vdd vdd sg13_lv_pmos w={{ wp }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN{{ n }}A {{ y }} {{ a }} x{{ n }}a vss sg13_lv_nmos w={{ wn }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN{{ n }}B x{{ n }}a {{ b }} vss vss sg13_lv_nmos w={{ wn }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN{{ n }}C {{ y }} {{ b }} x{{ n }}b vss sg13_lv_nmos w={{ (wn + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN{{ n }}D x{{ n }}b {{ a }} vss vss sg13_lv_nmos w={{ (wn + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{%- else %}
{{ X }}MN{{ n }}A {{ y }} {{ a }} vss vss sg13_lv_nmos w={{ wn }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN{{ n }}B {{ y }} {{ b }} vss vss sg13_lv_nmos w={{ wn }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP{{ n }}A {{ y }} {{ a }} x{{ n }}a vdd sg13_lv_pmos w={{ wp }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP{{ n }}B x{{ n }}a {{ b }} vdd vdd sg13_lv_pmos w={{ wp }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP{{ n }}C {{ y }} {{ b }} x{{ n }}b vdd sg13_lv_pmos w={{ (wp + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP{{ n }}D x{{ n }}b {{ a }} vdd vdd sg13_lv_pmos w={{ (wp + 0.02)|round(3) }}u l={{ s.l }}u ng=1 m=1
{%- endif %}
{%- endmacro %}
* One combiner side is a balanced tree of SYMMETRIC 2-input gates, NAND2 -> NOR2 -> NAND2 -> NOR2, 16 leaves
* (15 windows + one input tied idle), built at the top level from the four gate cells below (one per level:
* each is its own row cell in the layout, so the block stays narrow). Each gate's pull-down (NAND) or
* pull-up (NOR) is two half stacks in both orders (a over b, b over a), so swapping a and b maps the gate
* onto itself: every window sees the same devices in the same stack positions at every level (the old NAND4
* trees had a 27 ps step between stack positions). At most one window of a side is open at a time (same-side
* windows are 4 stages apart), so the other input of each gate sits idle while one switches.
* Level outputs: l1 (active high), l2 (active low), l3 (active high), w (active low: low while one of the
* side's windows is open).
{%- for lv, kind in ((1, 'nand'), (2, 'nor'), (3, 'nand'), (4, 'nor')) %}

.subckt galop_cmb_t{{ lv }} a b y vdd vss
{{- gate2('', kind, 'a', 'b', 'y', s['t%d_p' % lv], s['t%d_n' % lv]) }}
.ends galop_cmb_t{{ lv }}
{%- endfor %}

.subckt galop_cmb_selbuf sel selp selb vdd vss
* sel -> selb -> selp (the mux bank's select and its complement, both buffered)
{{ X }}MP1 selb sel vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN1 selb sel vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
{{ X }}MP2 selp selb vdd vdd sg13_lv_pmos w={{ s.m_p }}u l={{ s.l }}u ng=1 m=1
{{ X }}MN2 selp selb vss vss sg13_lv_nmos w={{ s.m_n }}u l={{ s.l }}u ng=1 m=1
.ends galop_cmb_selbuf

{%- macro leaf(k) %}{{ 'edge%d' % k if k is not none else 'vdd' }}{% endmacro %}
.subckt {{ name }} sel pulse vdd vss
+ {% for k in range(1, 31) %}edge{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r0_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}r1_{{ k }} {% endfor %}
+ {% for k in range(1, 31) %}mask{{ k }} {% endfor %}
{%- for side in ('a', 'b') %}
{%- set S = side|upper %}
* combiner {{ S }}: windows {{ tree[side]|join(',') }} (leaves in this order; gates in in-order: every parent between its two
* children, so the layout's stacking gives each level's nets the same length)
{%- for lv, i in inorder %}
{%- if lv == 1 %}
XT{{ S }}1_{{ i }} {{ leaf(tree[side][2 * i]) }} {{ leaf(tree[side][2 * i + 1]) }} {{ side }}l1_{{ i }} vdd vss galop_cmb_t1
{%- else %}
XT{{ S }}{{ lv }}_{{ i }} {{ side }}l{{ lv - 1 }}_{{ 2 * i }} {{ side }}l{{ lv - 1 }}_{{ 2 * i + 1 }} {{ 'w' ~ side if lv == 4 else '%sl%d_%d' % (side, lv, i) }} vdd vss galop_cmb_t{{ lv }}
{%- endif %}
{%- endfor %}
{%- if side == 'a' %}
* XOR of the two combiners drives the output; placed between the two trees (netlist order = layout stacking
* order) so wa and wb are drawn about the same length
XX wa wb pulse vdd vss galop_cmb_xor2
{%- endif %}
{%- endfor %}
* mask select R0/R1 per stage
XSB sel selp selb vdd vss galop_cmb_selbuf
{%- for k in range(1, 31) %}
XM{{ k }} r0_{{ k }} r1_{{ k }} selp selb mask{{ k }} vdd vss galop_cmb_mux
{%- endfor %}
.ends {{ name }}

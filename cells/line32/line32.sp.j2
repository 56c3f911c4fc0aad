{#- GALOP 32-stage line that doubles as the calibration ring (Wentzloff Fig 6.4.1).
    Stage 0's input comes from a 2:1 tristate-inverter mux: pulse mode (pm=1) drives it from the PRF clock,
    ring mode (rm=1) from stage 31's output through the mux's inversion (one inversion closes a ring of 32
    non-inverting stages: period = 64 td + 2 t_mux; the SAR target corrects for it, see galop/sar.py).
    Stage 31 also drives a dummy stage so its load matches the others (plus the ring mux's input); stage 0
    is driven by the mux, not a stage, so its delay differs: its edge is unused.
    Code bits d[5:0] set the line's starve bias DAC (cells/starve_bias; it takes the complements cb);
    k0/k1 switch every stage's cap bank. The bias is enabled in pulse or ring mode (en = pm OR rm), else
    the line draws no current (standby).
    Stage k's mask bit is mask<k>, its window edge<k> (active low from t_k to t_k+2: its `late` input is the
    `on` of stage k+2). Stages 0 and 31 have masks but are unused by the combiners (first and last stage, as
    in the paper). Two dummy end stages (32, 33) load stage 31 like any stage and give stages 30 and 31 their
    `late` inputs; a dummy window-gate load (galop_nand3load) on on0 and on1 gives those nodes the load that
    every other `on` sees from the window gate two stages back.
    `faults`: starve_stage = index of a stage whose starve legs are at half width (planted fault). -#}
{{ cell }}
{{ bias }}
{{ cell_fault }}
.subckt galop_tinv a y en enb vdd vss
{{ X }}MP1 xp enb vdd vdd sg13_lv_pmos w={{ p.wtp }}u l={{ p.l }}u ng=1 m=1
{{ X }}MP2 y a xp vdd sg13_lv_pmos w={{ p.wtp }}u l={{ p.l }}u ng=1 m=1
{{ X }}MN2 y a xn vss sg13_lv_nmos w={{ p.wtn }}u l={{ p.l }}u ng=1 m=1
{{ X }}MN1 xn en vss vss sg13_lv_nmos w={{ p.wtn }}u l={{ p.l }}u ng=1 m=1
.ends galop_tinv

.subckt galop_inv a y vdd vss
{{ X }}MP y a vdd vdd sg13_lv_pmos w={{ p.wbp }}u l={{ p.l }}u ng=1 m=1
{{ X }}MN y a vss vss sg13_lv_nmos w={{ p.wbn }}u l={{ p.l }}u ng=1 m=1
.ends galop_inv

.subckt galop_nor2 a b y vdd vss
{{ X }}MP1 xp a vdd vdd sg13_lv_pmos w={{ p.wbp * 2 }}u l={{ p.l }}u ng=1 m=1
{{ X }}MP2 y b xp vdd sg13_lv_pmos w={{ p.wbp * 2 }}u l={{ p.l }}u ng=1 m=1
{{ X }}MN1 y a vss vss sg13_lv_nmos w={{ p.wbn }}u l={{ p.l }}u ng=1 m=1
{{ X }}MN2 y b vss vss sg13_lv_nmos w={{ p.wbn }}u l={{ p.l }}u ng=1 m=1
.ends galop_nor2

.subckt galop_nand3load a vdd vss
* the window gate's input load on `on` of stages 0 and 1 (op at the inner device is off: mask input tied low)
{{ X }}MP1 xo a vdd vdd sg13_lv_pmos w={{ p.wpm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MN1 xo a xn vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
{{ X }}MN2 xn vss vss vss sg13_lv_nmos w={{ p.wnm }}u l={{ p.lm }}u ng=1 m=1
.ends galop_nand3load

.subckt galop_line32 clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ {% for k in range(32) %}mask{{ k }} {% endfor %}
+ {% for k in range(32) %}edge{{ k }} {% endfor %}
+ op31 on31
* mode decode
XIPM pm pmb vdd vss galop_inv
XIRM rm rmb vdd vss galop_inv
XICK clk clkb vdd vss galop_inv
XNOR pm rm enb vdd vss galop_nor2
XIEN enb en vdd vss galop_inv
* code complements for the bias DAC's PMOS legs
{%- for i in range(6) %}
XIC{{ i }} d{{ i }} cb{{ i }} vdd vss galop_inv
{%- endfor %}
XIK0 k0 kb0 vdd vss galop_inv
XIK1 k1 kb1 vdd vss galop_inv
XB vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp galop_starve_bias
* input mux: pulse from clk, ring from the last stage (the mux inverts)
XTP clkb a0 pm pmb vdd vss galop_tinv
XTR op31 a0 rm rmb vdd vss galop_tinv
{%- for k in range(32) %}
XS{{ k }} {% if k == 0 %}a0{% else %}op{{ k-1 }}{% endif %} on{{ k }} op{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 mask{{ k }} on{{ k+2 }} edge{{ k }} {{ 'galop_delay_cell_fault' if k == starve_stage else 'galop_delay_cell' }}
{%- endfor %}
* dummy end stages 32 and 33: load stage 31 like any other stage and give stages 30/31 their `late`
* inputs; their masks are off and their windows go nowhere
XSD op31 on32 op32 vdd vss vbn vbp k0 k1 kb0 kb1 vss vss edged galop_delay_cell
XSD2 op32 on33 op33 vdd vss vbn vbp k0 k1 kb0 kb1 vss vss edged2 galop_delay_cell
XLD0 on0 vdd vss galop_nand3load
XLD1 on1 vdd vss galop_nand3load
.ends galop_line32

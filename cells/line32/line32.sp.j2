{#- GALOP 32-stage line that doubles as the calibration ring (Wentzloff Fig 6.4.1).
    Stage 0 is the mux (galop_delay_cell_mux: its inverter A is a starved AOI22): pulse mode (pm=1) takes the
    buffered PRF clock, ring mode (rm=1) stage 31's NEGATIVE output on31 (the one inversion that closes a
    ring of 32 non-inverting stages). Session 3: the unstarved tristate-inverter mux used before added
    ~200 ps per ring period at tt/27 C (two passes of ~78 ps through the mux plus ~14 ps of slow input slope
    at stage 0), 219 ps at ss/0 C and 165 ps at ff/85 C: at the channel's td the ring-to-pulse ratio then
    moved 0.4 % with the corner (~16 MHz at 4.05 GHz), beyond what a fixed target count can absorb. Now
    everything in the loop is starved and the period is 64 td plus the AOI's stack penalty, which tracks td.
    Stage 31 drives a dummy stage (op31) and the mux's ring input (on31) like any stage drives its
    successor; stage 0's edge is unused (first stage, as in the paper).
    Code bits d[5:0] set the line's starve bias DAC (cells/starve_bias; it takes the complements cb);
    k0/k1 switch every stage's cap bank. The bias is enabled in pulse or ring mode (en = pm OR rm), else
    the line draws no current (standby).
    Stage k's mask bit is mask<k>, its window edge<k> (active low from t_k to t_k+2: its `late` input is the
    `op` of stage k+2, through one inverter in the stage). Stages 0 and 31 have masks but are unused by the combiners (first and last stage, as
    in the paper). Two dummy end stages (32, 33) load stage 31 like any stage and give stages 30 and 31 their
    `late` inputs; a dummy tap-input load (galop_tapload) on op0 and op1 gives those nodes the load that
    every other `op` sees from the late-input inverter of the stage two back. -#}
{{ cell }}
{{ bias }}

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

.subckt galop_tapload a vdd vss
* the load every stage's `op` sees from the late-input inverter of the stage two back
{{ X }}MN xo a vss vss sg13_lv_nmos w={{ p.wb1n }}u l={{ p.lb1 }}u ng=1 m=1
{{ X }}MP xo a vdd vdd sg13_lv_pmos w={{ p.wb1p }}u l={{ p.lb1 }}u ng=1 m=1
.ends galop_tapload

.subckt galop_line32 clk pm rm vdd vss d0 d1 d2 d3 d4 d5 k0 k1
+ {% for k in range(32) %}mask{{ k }} {% endfor %}
+ {% for k in range(32) %}edge{{ k }} {% endfor %}
+ op31 on31
* mode decode
XICK clk clkb vdd vss galop_inv
XICK2 clkb clkd vdd vss galop_inv
XNOR pm rm enb vdd vss galop_nor2
XIEN enb en vdd vss galop_inv
* code complements for the bias DAC's PMOS legs
{%- for i in range(6) %}
XIC{{ i }} d{{ i }} cb{{ i }} vdd vss galop_inv
{%- endfor %}
XIK0 k0 kb0 vdd vss galop_inv
XIK1 k1 kb1 vdd vss galop_inv
XB vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp galop_starve_bias
* stage 0 = the mux: pulse from the buffered clock, ring from on31
XS0 clkd pm on31 rm on0 op0 vdd vss vbn vbp k0 k1 kb0 kb1 mask0 op2 edge0 galop_delay_cell_mux
{%- for k in range(1, 32) %}
XS{{ k }} op{{ k-1 }} on{{ k }} op{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 mask{{ k }} op{{ k+2 }} edge{{ k }} galop_delay_cell
{%- endfor %}
* dummy end stages 32 and 33: load stage 31 like any other stage and give stages 30/31 their `late`
* inputs; their masks are off and their windows go nowhere
XSD op31 on32 op32 vdd vss vbn vbp k0 k1 kb0 kb1 vss vss edged galop_delay_cell
XSD2 op32 on33 op33 vdd vss vbn vbp k0 k1 kb0 kb1 vss vss edged2 galop_delay_cell
XLD0 op0 vdd vss galop_tapload
XLD1 op1 vdd vss galop_tapload
.ends galop_line32

{#- GALOP output driver (issue 6; Wentzloff 2007 Fig. 6.4.4): a chain of scaled inverters whose final
    stage is split into thermometer-weighted gain legs, 3b linear-in-dB gain, standby for leakage.
    Ports: in (XOR pulse, idle low), stby (1 = standby), g0 g1 g2 (gain code, binary, g2 = MSB),
    out (to the analog pad), vdd (pre-driver and decoder supply), vddo (final-stage supply, separate so
    the output stage's current and leakage can be measured and its switching noise kept off the logic),
    vss.
    Signal path: in -> NAND2(in, act) -> inverter 2 -> inverter 3 -> pi -> final legs -> out
    (four inversions: out follows in, idle low). In standby (act = 0) the NAND holds p1
    high and pi high, the idle state, so the chain is static; every PMOS enable is off, so the off side of every leg is two off devices in
    series (the stack), while the base leg's NMOS enable (gate at vdd) keeps holding `out` low: the pad
    never floats and a lost stack device cannot hide behind a floating output.
    Legs: base leg 0 (enabled whenever active) and legs 1..7 (thermometer t1..t7 of the code), each a
    stack per side: enable device at the output (en_k / enb_k from the decoder), signal device at the rail.
    Enable at the output: a disabled leg's switching internal node is cut off from `out` (with the signal
    device at the output, the disabled legs' Miller and internal-node charge put a ~100 mVpp floor under
    the lowest gain setting in the first bench).
    `s`: sizes from galop/driver_sizing.py. (No fault options: the planted faults are patches applied to a
    copy, tests/faults/driver_*.patch.)
    Antenna diodes (issue 21): every input port drives gates only (no diffusion of the block on its net), so
    each gets the kit's dantenna (n+ to substrate, 0.78 x 0.78 um as in the kit's sg13g2_antennanp) against
    the kit antenna rule Ant.b (metal/gate area <= 200 without a diode; 20000 with one, Ant.e);
    cells/driver/layout.py draws one per D line and refuses a gate-only net without one. The diodes are in
    the LVS CDL only, NOT in the simulation netlist: the kit's dantenna model does not finish a transient in
    ngspice 45 (one 2.975 ns gain setting: 2.8 CPU-s without the diodes, not done after 10 CPU-min with
    them; the same model's time-step collapse as the kit pad's, docs/driver.md "Pad"). What the benches
    leave out is measured in AC/DC by tests/test_driver.py's diode check (docs/driver.md "Antenna diodes").
    Device lines use M prefixes for LVS; X is prepended for simulation (kit devices are subcircuits). -#}
{%- set q = s.pre %}
.subckt galop_drv_inv a y vdd vss
{{ X }}MP y a vdd vdd sg13_lv_pmos w={{ q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MN y a vss vss sg13_lv_nmos w={{ q.wl_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_inv
.subckt galop_drv_nand2 a b y vdd vss
{{ X }}MPA y a vdd vdd sg13_lv_pmos w={{ q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPB y b vdd vdd sg13_lv_pmos w={{ q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNA y a x vss sg13_lv_nmos w={{ 2 * q.wl_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNB x b vss vss sg13_lv_nmos w={{ 2 * q.wl_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_nand2
.subckt galop_drv_nor2 a b y vdd vss
{{ X }}MPA x a vdd vdd sg13_lv_pmos w={{ 2 * q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPB y b x vdd sg13_lv_pmos w={{ 2 * q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNA y a vss vss sg13_lv_nmos w={{ q.wl_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNB y b vss vss sg13_lv_nmos w={{ q.wl_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_nor2
.subckt galop_drv_nand3 a b c y vdd vss
{{ X }}MPA y a vdd vdd sg13_lv_pmos w={{ q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPB y b vdd vdd sg13_lv_pmos w={{ q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPC y c vdd vdd sg13_lv_pmos w={{ q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNA y a x1 vss sg13_lv_nmos w={{ 3 * q.wl_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNB x1 b x2 vss sg13_lv_nmos w={{ 3 * q.wl_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNC x2 c vss vss sg13_lv_nmos w={{ 3 * q.wl_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_nand3
.subckt galop_drv_nor3 a b c y vdd vss
{{ X }}MPA x1 a vdd vdd sg13_lv_pmos w={{ 3 * q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPB x2 b x1 vdd sg13_lv_pmos w={{ 3 * q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPC y c x2 vdd sg13_lv_pmos w={{ 3 * q.wl_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNA y a vss vss sg13_lv_nmos w={{ q.wl_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNB y b vss vss sg13_lv_nmos w={{ q.wl_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNC y c vss vss sg13_lv_nmos w={{ q.wl_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_nor3
.subckt galop_drv_einv a y vdd vss
{{ X }}MP y a vdd vdd sg13_lv_pmos w={{ q.we_p }}u l={{ q.l }}u ng=1 m=1
{{ X }}MN y a vss vss sg13_lv_nmos w={{ q.we_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_einv
.subckt galop_drv_enand2 a b y vdd vss
{{ X }}MPA y a vdd vdd sg13_lv_pmos w={{ q.we_pn }}u l={{ q.l }}u ng=1 m=1
{{ X }}MPB y b vdd vdd sg13_lv_pmos w={{ q.we_pn }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNA y a x vss sg13_lv_nmos w={{ q.we_n }}u l={{ q.l }}u ng=1 m=1
{{ X }}MNB x b vss vss sg13_lv_nmos w={{ q.we_n }}u l={{ q.l }}u ng=1 m=1
.ends galop_drv_enand2

.subckt {{ name }} in stby g0 g1 g2 out vdd vddo vss
* --- decoder: 3b code -> thermometer t1..t7 (t_k = code >= k), gated by act = not stby
Xiact stby act vdd vss galop_drv_inv
Xib1 g1 g1b vdd vss galop_drv_inv
Xib2 g2 g2b vdd vss galop_drv_inv
Xt1a g0 g1 g2 t1b vdd vss galop_drv_nor3
Xt1 t1b t1 vdd vss galop_drv_inv
Xt2a g1 g2 t2b vdd vss galop_drv_nor2
Xt2 t2b t2 vdd vss galop_drv_inv
Xt3a g1 g0 n10 vdd vss galop_drv_nand2
Xt3 g2b n10 t3 vdd vss galop_drv_nand2
Xt4 g2b t4 vdd vss galop_drv_inv
Xt5a g1 g0 o10 vdd vss galop_drv_nor2
Xt5 g2b o10 t5 vdd vss galop_drv_nor2
Xt6 g2b g1b t6 vdd vss galop_drv_nor2
Xt7a g0 g1 g2 t7b vdd vss galop_drv_nand3
Xt7 t7b t7 vdd vss galop_drv_inv
* leg enables: enb_k = nand(t_k, act) (PMOS enable gate), en_k = not enb_k (NMOS enable gate); the enable
* gates are static but must stay AC-quiet under the legs' Cgd/Cgs kicks, hence the wider einv/enand2 drivers
Xe0b act enb0 vdd vss galop_drv_einv
{%- for k in range(1, 8) %}
Xe{{ k }}b t{{ k }} act enb{{ k }} vdd vss galop_drv_enand2
Xe{{ k }} enb{{ k }} en{{ k }} vdd vss galop_drv_einv
{%- endfor %}
* --- antenna diodes on the gate-only input nets (anode substrate/vss, cathode the net)
{%- if not X %}
{%- for n in ('in', 'stby', 'g0', 'g1', 'g2') %}
DANT_{{ n }} vss {{ n }} dantenna w=0.78u l=0.78u
{%- endfor %}
{%- endif %}
* --- pre-driver: NAND2(in, act) -> inverters 2, 3, ... (galop/driver_sizing.py PRE_INV) -> pi
{{ X }}MP1A p1 in vdd vdd sg13_lv_pmos w={{ q.wp1 }}u l={{ q.l }}u ng={{ q.ng1.MP1A }} m=1
{{ X }}MP1B p1 act vdd vdd sg13_lv_pmos w={{ q.wp1b }}u l={{ q.l }}u ng={{ q.ng1.MP1B }} m=1
{{ X }}MN1A p1 in x1 vss sg13_lv_nmos w={{ q.wn1 }}u l={{ q.l }}u ng={{ q.ng1.MN1A }} m=1
{{ X }}MN1B x1 act vss vss sg13_lv_nmos w={{ q.wn1b }}u l={{ q.l }}u ng={{ q.ng1.MN1B }} m=1
{%- for st in q.inv %}
{{ X }}MP{{ st.k }} {{ st.y }} {{ st.a }} vdd vdd sg13_lv_pmos w={{ st.wp }}u l={{ q.l }}u ng={{ st.ngp }} m=1
{{ X }}MN{{ st.k }} {{ st.y }} {{ st.a }} vss vss sg13_lv_nmos w={{ st.wn }}u l={{ q.l }}u ng={{ st.ngn }} m=1
{%- endfor %}
* --- final stage: legs (enable device at the output, signal device at the rail). Each leg is drawn as
* ng single-diffusion stacks (cells/driver/layout.py: the enable and signal gates share one Activ, no
* contact on the stack node), so each finger pair is its own series stack with its own internal node
* xp<k>_<i> / xn<k>_<i>; the device list says so (w = the finger width, ng = 1), or LVS could not match.
* Simulation view: the drawn source/drain areas (the model's ng=1 default, 0.34 um of diffusion per side,
* would triple the stack node's junction): a shared contacted strip gives each device half of it
* (galop/driver_sizing.py SD_STRIP), the uncontacted stack node half of its width (SD_NODE).
{%- macro sd(w, kind) -%}
{%- if X -%}
{%- set a = s.sd_strip * w %}{%- set b = s.sd_node * w %}
{%- if kind == 'e' %} ad={{ '%.4g' % a }}p pd={{ '%.4g' % (2 * s.sd_strip) }}u as={{ '%.4g' % b }}p ps={{ '%.4g' % (2 * s.sd_node) }}u
{%- else %} ad={{ '%.4g' % b }}p pd={{ '%.4g' % (2 * s.sd_node) }}u as={{ '%.4g' % a }}p ps={{ '%.4g' % (2 * s.sd_strip) }}u
{%- endif %}
{%- endif -%}
{%- endmacro %}
{%- for d in s.legs %}
{%- set k = d.k %}
{%- set en = 'vdd' if k == 0 else 'en%d' % k %}
{%- set enb = 'enb%d' % k %}
{%- for i in range(d.ngp) %}
{%- set xp = 'xp%d_%d' % (k, i) %}
{{ X }}MPE{{ k }}_{{ i }} out {{ enb }} {{ xp }} vddo sg13_lv_pmos w={{ d.wfp }}u l={{ s.l }}u ng=1 m=1{{ sd(d.wfp, 'e') }}
{{ X }}MPS{{ k }}_{{ i }} {{ xp }} pi vddo vddo sg13_lv_pmos w={{ d.wfp }}u l={{ s.l }}u ng=1 m=1{{ sd(d.wfp, 's') }}
{%- endfor %}
{%- for i in range(d.ngn) %}
{%- set xn = 'xn%d_%d' % (k, i) %}
{{ X }}MNE{{ k }}_{{ i }} out {{ en }} {{ xn }} vss sg13_lv_nmos w={{ d.wfn }}u l={{ s.l }}u ng=1 m=1{{ sd(d.wfn, 'e') }}
{{ X }}MNS{{ k }}_{{ i }} {{ xn }} pi vss vss sg13_lv_nmos w={{ d.wfn }}u l={{ s.l }}u ng=1 m=1{{ sd(d.wfn, 's') }}
{%- endfor %}
{%- endfor %}
.ends {{ name }}

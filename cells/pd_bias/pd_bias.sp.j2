{#- GALOP starve bias of the issue-14 line: the 6b code DAC of cells/starve_bias with a RESISTOR reference.
    Why: the old DAC's legs are PMOS with their gates at the rails, so its current tracks the process and the
    temperature the wrong way: 39.2 uA at ss/85 C against 68.0 uA at ff/0 C at code 63 (1.74x), lowest exactly
    where the stage is slowest. The stage delay at one code then spreads 1.6x over the corners and the 8b trim
    cannot cover it (docs/stage.md). Here the legs are mirrors of one PMOS diode MPR whose current is set by a
    p+ poly resistor (rppd: 260 ohm/sq +/-10 % over the kit's corners, TC1 170 ppm/K):
        I_ref = (VDD - |Vgs,MPR|) / R        (one PMOS threshold of headroom, ~0.55 V over R)
    and every leg copies I_ref / nr per unit (the same unit device as MPR's units), so the DAC current is
    I_DAC = (nbase + code) * I_ref / nr, set by R, not by the MOS corner.
    The rest is cells/starve_bias's: the legs' current flows into the NMOS diode MD (vbn); a copy MNM pulls it
    through the PMOS diode MPD (vbp); every stage's footer mirrors vbn and header mirrors vbp.
    Standby (en=0): MNR opens the resistor branch, MPCR pulls vref to vdd (every leg off), MNC clamps vbn to
    vss and MPC vbp to vdd: zero current (leakage only).
    Sizes: galop/sizing.py PD_SIZES (wru/lru unit, nr, rw/rl resistor, nbase). -#}
.subckt galop_pd_bias vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp
* reference: PMOS diode (nr units) and the poly resistor to vss through the standby switch
{{ X }}MPR vref vref vdd vdd sg13_lv_pmos w={{ p.wru }}u l={{ p.lru }}u ng=1 m={{ p.nr }}
{%- if X %}
XRREF vref xr vss rppd w={{ p.rw }}e-6 l={{ p.rl }}e-6 b=0
{%- else %}
RREF vref xr rppd w={{ p.rw }}u l={{ p.rl }}u
{%- endif %}
{{ X }}MNR xr en vss vss sg13_lv_nmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPCR vref en vdd vdd sg13_lv_pmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
* base leg (nbase units) and 6b binary legs (2^i units behind the code switch cb<i>, low = on) into the NMOS diode
{{ X }}MPB vbn vref vdd vdd sg13_lv_pmos w={{ p.wru }}u l={{ p.lru }}u ng=1 m={{ p.nbase }}
{%- for i in range(6) %}
{{ X }}MPL{{ i }} xl{{ i }} vref vdd vdd sg13_lv_pmos w={{ p.wru }}u l={{ p.lru }}u ng=1 m={{ 2**i }}
{{ X }}MPE{{ i }} vbn cb{{ i }} xl{{ i }} vdd sg13_lv_pmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{%- endfor %}
{{ X }}MD vbn vbn vss vss sg13_lv_nmos w={{ p.wmd }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
* scaled copy into the PMOS diode (vbp)
{{ X }}MNM vbp vbn xnm vss sg13_lv_nmos w={{ p.wmd }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
{{ X }}MNE xnm en vss vss sg13_lv_nmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPD vbp vbp vdd vdd sg13_lv_pmos w={{ p.wmdp }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
* standby clamps
{{ X }}MNC vbn enb vss vss sg13_lv_nmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPC vbp en vdd vdd sg13_lv_pmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
* decaps (vref too: the code switches kick it)
{{ X }}CDN vbn vss cap_cmim w={{ p.cdec }}u l={{ p.cdec }}u m=1
{{ X }}CDP vdd vbp cap_cmim w={{ p.cdec }}u l={{ p.cdec }}u m=1
{{ X }}CDR vdd vref cap_cmim w={{ p.cdec }}u l={{ p.cdec }}u m=1
.ends galop_pd_bias

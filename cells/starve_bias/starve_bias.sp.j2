{#- GALOP starve bias: the 6b code DAC of the line (one per line, shared by the 32 stages).
    The DAC current I_DAC = I_base + code * I_unit flows from PMOS legs (gates at the rails: strong inversion, logic-like
    process tracking, no reference needed) into the NMOS diode MD (vbn). A 1:1/r mirror copy MNM pulls the
    same current scaled by 1/r through the PMOS diode MPD (vbp). Every stage's footer mirrors vbn and header
    mirrors vbp, so the stage's virtual rails carry one small device each (no code-dependent capacitance on
    them: ring and pulse modes then see the same stage delay). MIM decaps hold vbn/vbp against the kick of
    32 switching stages. en=0 (standby) opens every leg and clamps vbn to vss and vbp to vdd: zero current.
    Sizes: galop/sizing.py; reasoning: galop/hand.py item 3. -#}
.subckt galop_starve_bias vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp
* base leg (on while enabled) and 6b binary legs into the NMOS diode
{{ X }}MPB vbn enb vdd vdd sg13_lv_pmos w={{ p.wdu }}u l={{ p.ldu }}u ng=1 m={{ p.nbase }}
{%- for i in range(6) %}
{%- set xl = 'xl%d' % i %}
{{ X }}MPL{{ i }} {{ xl }} cb{{ i }} vdd vdd sg13_lv_pmos w={{ p.wdu }}u l={{ p.ldu }}u ng=1 m={{ 2**i }}
{{ X }}MPE{{ i }} vbn enb {{ xl }} vdd sg13_lv_pmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{%- endfor %}
{{ X }}MD vbn vbn vss vss sg13_lv_nmos w={{ p.wmd }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
* scaled copy into the PMOS diode (vbp)
{{ X }}MNM vbp vbn xnm vss sg13_lv_nmos w={{ p.wmd }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
{{ X }}MNE xnm en vss vss sg13_lv_nmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPD vbp vbp vdd vdd sg13_lv_pmos w={{ p.wmdp }}u l={{ p.ls }}u ng={{ p.ngmd }} m=1
* standby clamps
{{ X }}MNC vbn enb vss vss sg13_lv_nmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
{{ X }}MPC vbp en vdd vdd sg13_lv_pmos w={{ p.wde }}u l={{ p.l }}u ng=1 m=1
* decaps
{{ X }}CDN vbn vss cap_cmim w={{ p.cdec }}u l={{ p.cdec }}u m=1
{{ X }}CDP vdd vbp cap_cmim w={{ p.cdec }}u l={{ p.cdec }}u m=1
.ends galop_starve_bias

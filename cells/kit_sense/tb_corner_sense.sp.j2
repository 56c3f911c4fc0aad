* GALOP bench: the corner mapping's physical sense (galop/corner_sense.py, issue 26), part {{ part }},
* corner {{ corner }}, {{ temp }} C. Unit kit devices, each biased alone, with exactly the model lines the
* benches get for this label ({{ 'galop.pdk.model_libs(corner, res=True)' if part == 'core' else 'galop.pdk.pad_libs(corner)' }}).
{{ libs }}
.temp {{ temp }}
* the temperature ngspice simulates at, read back
BT tk 0 V=temper
{%- if part == 'core' %}
* sg13_lv NMOS and PMOS in saturation, |Vgs| = |Vds| = {{ vdd }} V (strongly on)
VG g 0 {{ vdd }}
VN dn 0 {{ vdd }}
XMN dn g 0 0 sg13_lv_nmos w={{ w_lv }}u l={{ l_lv }}u ng=1
VPS sp 0 {{ vdd }}
VP dp 0 0
XMP dp 0 sp sp sg13_lv_pmos w={{ w_lv }}u l={{ l_lv }}u ng=1
* MIM capacitor (AC current at 1 MHz) and p+ poly resistor (DC) of the kit
VC cp 0 dc 0 ac 1
XC cp 0 cap_cmim w={{ w_cap }}u l={{ l_cap }}u
VR rp 0 {{ v_res }}
XR rp 0 0 rppd w={{ w_res }}u l={{ l_res }}u b=0
.control
set num_threads=1
op
let id_nmos_lv = -i(VN)
let id_pmos_lv = i(VP)
let r_rppd = {{ v_res }} / (-i(VR))
let temp_c = v(tk)
print id_nmos_lv id_pmos_lv r_rppd temp_c
ac lin 1 1meg 1meg
let c_cmim = imag(-i(VC)) / (2 * pi * 1e6)
print c_cmim
.endc
{%- else %}
* the pad's devices: sg13_hv NMOS and PMOS in saturation, |Vgs| = |Vds| = {{ vhv }} V
VG g 0 {{ vhv }}
VN dn 0 {{ vhv }}
XHN dn g 0 0 sg13_hv_nmos w={{ w_hv }}u l={{ l_hv }}u ng=1
VPS sp 0 {{ vhv }}
VP dp 0 0
XHP dp 0 sp sp sg13_hv_pmos w={{ w_hv }}u l={{ l_hv }}u ng=1
* p+ poly resistor (pad_libs' cornerRES section) and the schottky diode (cornerDIO's one corner-dependent device)
VR rp 0 {{ v_res }}
XR rp 0 0 rppd w={{ w_res }}u l={{ l_res }}u b=0
VD da 0 {{ v_dio }}
XD da 0 0 schottky_nbl1
.control
set num_threads=1
op
let id_nmos_hv = -i(VN)
let id_pmos_hv = i(VP)
let r_rppd_pad = {{ v_res }} / (-i(VR))
let i_schottky = -i(VD)
let temp_c = v(tk)
print id_nmos_hv id_pmos_hv r_rppd_pad i_schottky temp_c
.endc
{%- endif %}
.end

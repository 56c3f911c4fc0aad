* GALOP test fixture (our own): a starved inverter driving a buffer inverter, with a MIM load on the
* middle node. Schematic of tests/cases/kpex_buf.spice; used by tests/test_kpex.py::test_parse_and_map.
.subckt kpex_buf a y vb vdd vss
MN1 m a s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MS1 s1 vb vss vss sg13_lv_nmos w=4.0u l=0.5u ng=2 m=1
MP1 m a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN2 y m vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
MP2 y m vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1
C1 xc vss cap_cmim w=5.0u l=5.0u m=1
MK xc vb m vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends kpex_buf

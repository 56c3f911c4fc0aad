* GALOP test fixture (our own): a two-stage chain of starved inverters with a MIM load per stage, written in
* the form of galop.stage_bench.chain_netlist(sim=True): X-prefixed kit devices, one stage subcircuit called
* twice, ng=2 on the starve device. Its extraction in kpex's form is tests/cases/stage_kpex_chain_kpex.spice
* (tests/test_stage_kpex.py).
.subckt tst_stage a y vdd vss vb
XMS s vb vss vss sg13_lv_nmos w=4.0u l=0.5u ng=2 m=1
XMN y a s vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP y a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XC y vss cap_cmim w=3.2u l=3.2u m=1
.ends tst_stage
.subckt tst_chain a0 y0 y1 vdd vss vb
XS0 a0 y0 vdd vss vb tst_stage
XS1 y0 y1 vdd vss vb tst_stage
.ends tst_chain

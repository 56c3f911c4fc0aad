*********************************************************
*** GALOP test fixture (our own), in the form of a kpex 2.5D C-only netlist of tests/cases/stage_kpex_chain.sp:
*** ports in the extractor's order plus the substrate sub!, one device per finger (the starve device's two
*** fingers are X$1/X$2 and X$6/X$7), internal nets as \$N ($4 is stage 0's s, $9 stage 1's s, $12 a floating
*** metal piece), drain and source swapped on X$8, two parallel capacitors (Cext_6, Cext_7), a continuation.
*********************************************************

.SUBCKT tst_chain vss vdd y1 vb a0 y0 sub!
X$1 \$4 vb vss vss sg13_lv_nmos w=2e-06 l=5e-07 as=3.8e-13 ad=3.8e-13
+ ps=4.38e-06 pd=4.38e-06
X$2 vss vb \$4 vss sg13_lv_nmos w=2e-06 l=5e-07 as=3.8e-13 ad=3.8e-13
+ ps=4.38e-06 pd=4.38e-06
X$3 y0 a0 \$4 vss sg13_lv_nmos w=1e-06 l=1.3e-07
X$4 y0 a0 vdd vdd sg13_lv_pmos w=2e-06 l=1.3e-07
X$5 y0 vss cap_cmim w=3.2e-06 l=3.2e-06 m=1
X$6 \$9 vb vss vss sg13_lv_nmos w=2e-06 l=5e-07
X$7 vss vb \$9 vss sg13_lv_nmos w=2e-06 l=5e-07
X$8 \$9 y0 y1 vss sg13_lv_nmos w=1e-06 l=1.3e-07
X$9 y1 y0 vdd vdd sg13_lv_pmos w=2e-06 l=1.3e-07
X$10 y1 vss cap_cmim w=3.2e-06 l=3.2e-06 m=1
Cext_1 y0 y1 0.25f
Cext_2 y0 sub! 1.5f
Cext_3 \$4 y0 0.1f
Cext_4 \$9 \$4 0.05f
Cext_5 y1 vss 2e-15
Cext_6 a0 y0 0.3f
Cext_7 a0 y0 0.2f
Cext_8 \$12 y1 0.1f
Cext_9 \$4 vss 0
.ENDS tst_chain

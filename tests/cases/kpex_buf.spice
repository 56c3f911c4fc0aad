*********************************************************
*** GALOP test fixture (our own), written in the form of a kpex 2.5D C-only netlist:
*** internal nets as \$N, one device per finger, capacitors Cext_* in fF units, a continuation line.
*** $5 is s1, $3 is m, $7 is xc; $9 is a floating metal piece that no device touches.
*********************************************************

.SUBCKT kpex_buf a y vb vdd vss sub!
X$1 \$5 a \$3 vss sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$2 vss vb \$5 vss sg13_lv_nmos w=2e-06 l=5e-07
X$3 \$5 vb vss vss sg13_lv_nmos w=2e-06 l=5e-07
X$4 \$3 a vdd vdd sg13_lv_pmos w=2e-06 l=1.3e-07
X$5 y \$3 vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
X$6 vss \$3 y vss sg13_lv_nmos w=1e-06 l=1.3e-07
X$7 y \$3 vdd vdd sg13_lv_pmos w=2e-06 l=1.3e-07
X$8 vdd \$3 y vdd sg13_lv_pmos w=2e-06 l=1.3e-07
X$9 \$7 vss cap_cmim w=5e-06 l=5e-06 m=1
X$10 \$3 vb \$7 vss sg13_lv_nmos w=1e-06 l=1.3e-07
Cext_1 \$3 y 0.5f
Cext_2 \$3 y 0.25f
Cext_3 \$3 sub! 1.5f
Cext_4 \$3 vdd 2e-15
Cext_5 \$3 a 0.0012p
Cext_6 a vss 750a
Cext_7 \$9 \$3 0.1f
Cext_8 \$5 vss 0
Cext_9 y sub! 3f
.ENDS kpex_buf

# Yosys synthesis of rtl/galop_ctrl to the kit's sg13g2_stdcell (typical 1.2 V liberty), for the gate-level
# benches. Run: yosys -c flow/syn.tcl (env: LIB = liberty, OUT = output folder, RTL = rtl folder, DEFINES).
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
set rtl $::env(RTL)
read_liberty -lib $lib
set defs {}
if {[info exists ::env(DEFINES)] && $::env(DEFINES) ne ""} {
    foreach d [split $::env(DEFINES) " "] { lappend defs "-D$d" }
}
foreach f {galop_ctrl.v spi_regs.v pn_gen.v ring_counter.v sar_cal.v} {
    read_verilog {*}$defs $rtl/$f
}
synth -top galop_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/galop_ctrl_syn.v

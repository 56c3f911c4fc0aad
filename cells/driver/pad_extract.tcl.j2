{#- Magic C-only extraction of a flattened kit cell (galop/driver_bench.py, the pad load of the driver benches):
    the kit's sg13g2_IOPadAnalog layout (its schematic netlist holds no wiring) and the kit's bondpad PCell
    (its spice model, sg13g2_bondpad.lib, is an empty placeholder). Devices come out as kit subcircuit calls
    (sg13_hv_nmos/pmos, dantenna, dpantenna, rppd), the wiring as capacitors (cthresh 0: every one). -#}
gds read {{ gds }}
load {{ top }}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{ out }}
quit -noprompt

# Block LVS netlist: write_cdl WITH fillers and decaps (ORFS's 6_final.cdl omits them and LVS then fails).
# env: ODB (6_final.odb), CDL_MASTERS (kit sg13g2_stdcell.cdl), CDL_OUT
read_db $::env(ODB)
write_cdl -include_fillers -masters $::env(CDL_MASTERS) $::env(CDL_OUT)

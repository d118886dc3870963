* column_missing.spice - a netlist with no column subcircuit
.subckt bitcell BL BLB WL VDD VSS
C0 BL VSS 1e-15
.ends bitcell

* column_lines.spice - a column with a few lumped line capacitors
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N WCLK D DB ISO SAE QRST Q BL BLB SN SNB VDDP VDD VSS
X0 SN SNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 SAE VSS 1e-15
C1 SAE SN 0.5e-15
C2 ISO VDD 2e-15
C3 WL15 WL14 0.25e-15
.ends column

* ============================================================================
* column.spice - one bit column of the Westor array
* ============================================================================

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N WCLK D DB ISO SAE QRST Q BL BLB SN SNB VDDP VDD VSS

* cells
XC0  BL BLB WL0  VDD VSS bitcell
XC1  BL BLB WL1  VDD VSS bitcell
XC2  BL BLB WL2  VDD VSS bitcell
XC3  BL BLB WL3  VDD VSS bitcell
XC4  BL BLB WL4  VDD VSS bitcell
XC5  BL BLB WL5  VDD VSS bitcell
XC6  BL BLB WL6  VDD VSS bitcell
XC7  BL BLB WL7  VDD VSS bitcell
XC8  BL BLB WL8  VDD VSS bitcell
XC9  BL BLB WL9  VDD VSS bitcell
XC10 BL BLB WL10 VDD VSS bitcell
XC11 BL BLB WL11 VDD VSS bitcell
XC12 BL BLB WL12 VDD VSS bitcell
XC13 BL BLB WL13 VDD VSS bitcell
XC14 BL BLB WL14 VDD VSS bitcell
XC15 BL BLB WL15 VDD VSS bitcell

* periphery
XPCH BL BLB PCH_N VDDP VDD precharge
XWD  BL BLB WCLK D DB VSS write_driver
XSA  BL BLB ISO SAE SN SNB VDDP VDD VSS sense_amp
XOL  SN SNB SAE QRST Q VDDP VDD VSS output_latch

.ends column

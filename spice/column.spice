* ============================================================================
* column.spice - one bit column of the Westor array
* ============================================================================

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N WCLK D DB ISO SAE QRST Q VDDP VDD VSS

* cells
XC0  bl blb WL0  VDD VSS bitcell
XC1  bl blb WL1  VDD VSS bitcell
XC2  bl blb WL2  VDD VSS bitcell
XC3  bl blb WL3  VDD VSS bitcell
XC4  bl blb WL4  VDD VSS bitcell
XC5  bl blb WL5  VDD VSS bitcell
XC6  bl blb WL6  VDD VSS bitcell
XC7  bl blb WL7  VDD VSS bitcell
XC8  bl blb WL8  VDD VSS bitcell
XC9  bl blb WL9  VDD VSS bitcell
XC10 bl blb WL10 VDD VSS bitcell
XC11 bl blb WL11 VDD VSS bitcell
XC12 bl blb WL12 VDD VSS bitcell
XC13 bl blb WL13 VDD VSS bitcell
XC14 bl blb WL14 VDD VSS bitcell
XC15 bl blb WL15 VDD VSS bitcell

* periphery
XPCH bl blb PCH_N VDDP VDD precharge
XWD  bl blb WCLK D DB VSS write_driver
XSA  bl blb ISO SAE sn snb VDDP VDD VSS sense_amp
XOL  sn snb SAE QRST Q VDDP VDD VSS output_latch

* estimated wiring until the column is drawn
XW   bl blb sn snb Q VSS column_wires

.ends column

* ============================================================================
* westor.spice - the Westor macro, 16 words of 16 bits
* ============================================================================

.include column.spice
.include wires.spice

.subckt westor CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ MODE PD VDD VSS

* power
XHDR hdr_n hdrs_n vddp VDD VSS header
XPWR PD hdr_n hdrs_n qrst vddp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS power_control

* input latches
* The EN latch is held at 0 through the wake, so a latch closed by a high
* CLK cannot come up enabled.
XLEN EN g gb qrst en_l en_lb vddp VDD VSS input_latch
XLWE WE g gb VSS  we_l we_lb vddp VDD VSS input_latch
XLA0  A0 g gb VSS  la0 la0b vddp VDD VSS input_latch
XLA1  A1 g gb VSS  la1 la1b vddp VDD VSS input_latch
XLA2  A2 g gb VSS  la2 la2b vddp VDD VSS input_latch
XLA3  A3 g gb VSS  la3 la3b vddp VDD VSS input_latch
XLD0  D0  gd gdb VSS ld0  ld0b  vddp VDD VSS input_latch
XLD1  D1  gd gdb VSS ld1  ld1b  vddp VDD VSS input_latch
XLD2  D2  gd gdb VSS ld2  ld2b  vddp VDD VSS input_latch
XLD3  D3  gd gdb VSS ld3  ld3b  vddp VDD VSS input_latch
XLD4  D4  gd gdb VSS ld4  ld4b  vddp VDD VSS input_latch
XLD5  D5  gd gdb VSS ld5  ld5b  vddp VDD VSS input_latch
XLD6  D6  gd gdb VSS ld6  ld6b  vddp VDD VSS input_latch
XLD7  D7  gd gdb VSS ld7  ld7b  vddp VDD VSS input_latch
XLD8  D8  gd gdb VSS ld8  ld8b  vddp VDD VSS input_latch
XLD9  D9  gd gdb VSS ld9  ld9b  vddp VDD VSS input_latch
XLD10 D10 gd gdb VSS ld10 ld10b vddp VDD VSS input_latch
XLD11 D11 gd gdb VSS ld11 ld11b vddp VDD VSS input_latch
XLD12 D12 gd gdb VSS ld12 ld12b vddp VDD VSS input_latch
XLD13 D13 gd gdb VSS ld13 ld13b vddp VDD VSS input_latch
XLD14 D14 gd gdb VSS ld14 ld14b vddp VDD VSS input_latch
XLD15 D15 gd gdb VSS ld15 ld15b vddp VDD VSS input_latch

* clocks and sense timing
XCTL CLK en_l we_l we_lb rd_n rclk wclk aclk pch_n g gb gd gdb vddp VDD VSS control
XSAE rclk MODE rd_n iso sae vddp VDD VSS sae_chain

* row decode, gated on A3 A2 and static on A1 A0
XPDA la2 la2b la3 la3b aclk pa0_n pa1_n pa2_n pa3_n vddp VDD VSS predecoder
XPDB la0 la0b la1 la1b pb0_n pb1_n pb2_n pb3_n vddp VDD VSS predecoder_static
XWL0  pa0_n pb0_n wl0  vddp VDD VSS wordline_driver
XWL1  pa0_n pb1_n wl1  vddp VDD VSS wordline_driver
XWL2  pa0_n pb2_n wl2  vddp VDD VSS wordline_driver
XWL3  pa0_n pb3_n wl3  vddp VDD VSS wordline_driver
XWL4  pa1_n pb0_n wl4  vddp VDD VSS wordline_driver
XWL5  pa1_n pb1_n wl5  vddp VDD VSS wordline_driver
XWL6  pa1_n pb2_n wl6  vddp VDD VSS wordline_driver
XWL7  pa1_n pb3_n wl7  vddp VDD VSS wordline_driver
XWL8  pa2_n pb0_n wl8  vddp VDD VSS wordline_driver
XWL9  pa2_n pb1_n wl9  vddp VDD VSS wordline_driver
XWL10 pa2_n pb2_n wl10 vddp VDD VSS wordline_driver
XWL11 pa2_n pb3_n wl11 vddp VDD VSS wordline_driver
XWL12 pa3_n pb0_n wl12 vddp VDD VSS wordline_driver
XWL13 pa3_n pb1_n wl13 vddp VDD VSS wordline_driver
XWL14 pa3_n pb2_n wl14 vddp VDD VSS wordline_driver
XWL15 pa3_n pb3_n wl15 vddp VDD VSS wordline_driver

* columns
XCOL0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld0 ld0b iso sae qrst Q0 bl0 blb0 sn0 snb0 vddp VDD VSS column
XCOL1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld1 ld1b iso sae qrst Q1 bl1 blb1 sn1 snb1 vddp VDD VSS column
XCOL2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld2 ld2b iso sae qrst Q2 bl2 blb2 sn2 snb2 vddp VDD VSS column
XCOL3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld3 ld3b iso sae qrst Q3 bl3 blb3 sn3 snb3 vddp VDD VSS column
XCOL4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld4 ld4b iso sae qrst Q4 bl4 blb4 sn4 snb4 vddp VDD VSS column
XCOL5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld5 ld5b iso sae qrst Q5 bl5 blb5 sn5 snb5 vddp VDD VSS column
XCOL6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld6 ld6b iso sae qrst Q6 bl6 blb6 sn6 snb6 vddp VDD VSS column
XCOL7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld7 ld7b iso sae qrst Q7 bl7 blb7 sn7 snb7 vddp VDD VSS column
XCOL8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld8 ld8b iso sae qrst Q8 bl8 blb8 sn8 snb8 vddp VDD VSS column
XCOL9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld9 ld9b iso sae qrst Q9 bl9 blb9 sn9 snb9 vddp VDD VSS column
XCOL10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld10 ld10b iso sae qrst Q10 bl10 blb10 sn10 snb10 vddp VDD VSS column
XCOL11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld11 ld11b iso sae qrst Q11 bl11 blb11 sn11 snb11 vddp VDD VSS column
XCOL12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld12 ld12b iso sae qrst Q12 bl12 blb12 sn12 snb12 vddp VDD VSS column
XCOL13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld13 ld13b iso sae qrst Q13 bl13 blb13 sn13 snb13 vddp VDD VSS column
XCOL14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld14 ld14b iso sae qrst Q14 bl14 blb14 sn14 snb14 vddp VDD VSS column
XCOL15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk ld15 ld15b iso sae qrst Q15 bl15 blb15 sn15 snb15 vddp VDD VSS column

* estimated row wiring
XRW wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk iso sae qrst g gb gd gdb aclk VSS row_wires

.ends westor

* ============================================================================
* harness.spice - supply, pin drivers and loads around the macro
* ============================================================================
* The pin drivers run from the ramped source ahead of the 0.5 ohm, so VIDD
* carries the macro's own current alone.

* supply, ramped from 0 with PD high
VSUP vsup  0     PWL(0 0 2n {vdd})
RSUP vsup  vdd_r 0.5
VIDD vdd_r vdd_m 0

* pin drivers
XBCLK  clk_src  0 0 vsup vsup clk  sky130_fd_sc_hd__clkbuf_4
XBEN   en_src   0 0 vsup vsup en   sky130_fd_sc_hd__buf_2
XBWE   we_src   0 0 vsup vsup we   sky130_fd_sc_hd__buf_2
XBMODE mode_src 0 0 vsup vsup mode sky130_fd_sc_hd__buf_2
XBPD   pd_src   0 0 vsup vsup pd   sky130_fd_sc_hd__buf_2
XBA0   a_src0  0 0 vsup vsup a0   sky130_fd_sc_hd__buf_2
XBA1   a_src1  0 0 vsup vsup a1   sky130_fd_sc_hd__buf_2
XBA2   a_src2  0 0 vsup vsup a2   sky130_fd_sc_hd__buf_2
XBA3   a_src3  0 0 vsup vsup a3   sky130_fd_sc_hd__buf_2
XBD0   d_src0   0 0 vsup vsup d0   sky130_fd_sc_hd__buf_2
XBD1   d_src1   0 0 vsup vsup d1   sky130_fd_sc_hd__buf_2
XBD2   d_src2   0 0 vsup vsup d2   sky130_fd_sc_hd__buf_2
XBD3   d_src3   0 0 vsup vsup d3   sky130_fd_sc_hd__buf_2
XBD4   d_src4   0 0 vsup vsup d4   sky130_fd_sc_hd__buf_2
XBD5   d_src5   0 0 vsup vsup d5   sky130_fd_sc_hd__buf_2
XBD6   d_src6   0 0 vsup vsup d6   sky130_fd_sc_hd__buf_2
XBD7   d_src7   0 0 vsup vsup d7   sky130_fd_sc_hd__buf_2
XBD8   d_src8   0 0 vsup vsup d8   sky130_fd_sc_hd__buf_2
XBD9   d_src9   0 0 vsup vsup d9   sky130_fd_sc_hd__buf_2
XBD10  d_src10  0 0 vsup vsup d10  sky130_fd_sc_hd__buf_2
XBD11  d_src11  0 0 vsup vsup d11  sky130_fd_sc_hd__buf_2
XBD12  d_src12  0 0 vsup vsup d12  sky130_fd_sc_hd__buf_2
XBD13  d_src13  0 0 vsup vsup d13  sky130_fd_sc_hd__buf_2
XBD14  d_src14  0 0 vsup vsup d14  sky130_fd_sc_hd__buf_2
XBD15  d_src15  0 0 vsup vsup d15  sky130_fd_sc_hd__buf_2

* macro
XDUT clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mode pd vdd_m 0 westor

* Q loads
XLQ0  q0  0 0 vsup vsup qload0  sky130_fd_sc_hd__inv_2
CQ0   q0  0 20f
XLQ1  q1  0 0 vsup vsup qload1  sky130_fd_sc_hd__inv_2
CQ1   q1  0 20f
XLQ2  q2  0 0 vsup vsup qload2  sky130_fd_sc_hd__inv_2
CQ2   q2  0 20f
XLQ3  q3  0 0 vsup vsup qload3  sky130_fd_sc_hd__inv_2
CQ3   q3  0 20f
XLQ4  q4  0 0 vsup vsup qload4  sky130_fd_sc_hd__inv_2
CQ4   q4  0 20f
XLQ5  q5  0 0 vsup vsup qload5  sky130_fd_sc_hd__inv_2
CQ5   q5  0 20f
XLQ6  q6  0 0 vsup vsup qload6  sky130_fd_sc_hd__inv_2
CQ6   q6  0 20f
XLQ7  q7  0 0 vsup vsup qload7  sky130_fd_sc_hd__inv_2
CQ7   q7  0 20f
XLQ8  q8  0 0 vsup vsup qload8  sky130_fd_sc_hd__inv_2
CQ8   q8  0 20f
XLQ9  q9  0 0 vsup vsup qload9  sky130_fd_sc_hd__inv_2
CQ9   q9  0 20f
XLQ10 q10 0 0 vsup vsup qload10 sky130_fd_sc_hd__inv_2
CQ10  q10 0 20f
XLQ11 q11 0 0 vsup vsup qload11 sky130_fd_sc_hd__inv_2
CQ11  q11 0 20f
XLQ12 q12 0 0 vsup vsup qload12 sky130_fd_sc_hd__inv_2
CQ12  q12 0 20f
XLQ13 q13 0 0 vsup vsup qload13 sky130_fd_sc_hd__inv_2
CQ13  q13 0 20f
XLQ14 q14 0 0 vsup vsup qload14 sky130_fd_sc_hd__inv_2
CQ14  q14 0 20f
XLQ15 q15 0 0 vsup vsup qload15 sky130_fd_sc_hd__inv_2
CQ15  q15 0 20f

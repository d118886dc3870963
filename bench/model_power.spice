* ============================================================================
* model_power.spice - power-down block run for the real-number model
* ============================================================================
* Included by model/run.py below the corner's header, the cell netlist and
* the line load c_qrst (per column).
* PD is released 10 ns after the VDD ramp, as the datasheet requires. The
* header charges a VDDP that carries only its own decoupling, and QRST
* drives the reset of 16 output latches and of the EN latch.

.param edge      = 0.1n
.param ramp      = 2n
.param t_release = {ramp + 10n}
.param t_end     = {t_release + 14n}
.csparam t_release = {t_release}
.csparam t_end   = {t_end}

vsup  vsup  0    pwl(0 0  {ramp} {vdd})
rvdd  vsup  vdd  0.5

vpd_src pd_src 0 pwl(0 {vdd}  {t_release} {vdd}  {t_release+edge} 0)
xbpd    pd_src 0 0 vsup vsup pd sky130_fd_sc_hd__buf_2

xhdr hdr_n hdrs_n vddp vdd 0 header
xpwr pd hdr_n hdrs_n qrst vddp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 power_control

* QRST loads, with the sense nodes precharged and SAE low
cqrst qrst 0 {16*c_qrst}
xrw 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 qrst 0 0 0 0 0 0 row_wires
xlen 0 vddp 0 qrst en_l en_lb vddp vdd 0 input_latch
xol0  vddp vddp 0 qrst q0  vddp vdd 0 output_latch
xol1  vddp vddp 0 qrst q1  vddp vdd 0 output_latch
xol2  vddp vddp 0 qrst q2  vddp vdd 0 output_latch
xol3  vddp vddp 0 qrst q3  vddp vdd 0 output_latch
xol4  vddp vddp 0 qrst q4  vddp vdd 0 output_latch
xol5  vddp vddp 0 qrst q5  vddp vdd 0 output_latch
xol6  vddp vddp 0 qrst q6  vddp vdd 0 output_latch
xol7  vddp vddp 0 qrst q7  vddp vdd 0 output_latch
xol8  vddp vddp 0 qrst q8  vddp vdd 0 output_latch
xol9  vddp vddp 0 qrst q9  vddp vdd 0 output_latch
xol10 vddp vddp 0 qrst q10 vddp vdd 0 output_latch
xol11 vddp vddp 0 qrst q11 vddp vdd 0 output_latch
xol12 vddp vddp 0 qrst q12 vddp vdd 0 output_latch
xol13 vddp vddp 0 qrst q13 vddp vdd 0 output_latch
xol14 vddp vddp 0 qrst q14 vddp vdd 0 output_latch
xol15 vddp vddp 0 qrst q15 vddp vdd 0 output_latch

.control
set num_threads=1
save v(pd) v(qrst) v(vddp)
tran 10p $&t_end 0 50p
let pd = v(pd)
let qrst = v(qrst)
let vddp = v(vddp)
set wr_singlescale
set wr_vecnames
wrdata model_power.txt pd qrst vddp
.endc

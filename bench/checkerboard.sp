Westor checkerboard and inverse in both modes with two wakes
* ============================================================================
* checkerboard.sp - checkerboard, inverse and wake reads of the macro
* ============================================================================

.include ../spice/westor.spice
.include harness.spice
.include checkerboard_stimulus.spice

.param vdd=1.8

.control
set num_threads=1
save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vddp) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) vidd#branch
* Steps of up to 200 ps: at tt the figures match those of 50 ps steps within
* 1% (VDDP droop, wake peak) and 5 ps (wake_read), for two thirds of the CPU.
tran 50p 826n 0 200p

* named columns for measure/checkerboard.py
let vddp = v(xdut.vddp)
let wl0 = v(xdut.wl0)
let wl1 = v(xdut.wl1)
let wl2 = v(xdut.wl2)
let wl3 = v(xdut.wl3)
let wl4 = v(xdut.wl4)
let wl5 = v(xdut.wl5)
let wl6 = v(xdut.wl6)
let wl7 = v(xdut.wl7)
let wl8 = v(xdut.wl8)
let wl9 = v(xdut.wl9)
let wl10 = v(xdut.wl10)
let wl11 = v(xdut.wl11)
let wl12 = v(xdut.wl12)
let wl13 = v(xdut.wl13)
let wl14 = v(xdut.wl14)
let wl15 = v(xdut.wl15)
let idd = i(vidd)
set wr_singlescale
set wr_vecnames
wrdata checkerboard.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vddp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 idd
.endc

.end

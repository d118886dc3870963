Westor setup and hold window, and a wake with the EN latch seeded to 1
* ============================================================================
* setup.sp - setup, hold and seeded EN-reset wake of the macro
* ============================================================================

.include ../spice/westor.spice
.include harness.spice
.include setup_stimulus.spice

.param vdd=1.8

* directed seed of the EN latch
* This is a directed seed, not part of the product. While seed_src is high,
* the NMOS holds the EN latch's storage node (x, the inverse of en_l) low as
* VDDP comes up, which is the latch waking with 1 in it, so only QRST keeps
* en_l low until the clamps release. Seeding x and not en_l leaves the reset
* its own work: a seed that pulled en_l high would override QRST while it
* lasted and fight the word-line clamps.
XBSEED seed_src 0 0 vsup vsup seed  sky130_fd_sc_hd__buf_2
XMSEED xdut.xlen.x seed 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(clk) v(pd) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vddp) v(xdut.en_l) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.qrst) v(xdut.xlen.x)
tran 50p 97.7n 0 200p

* named columns for measure/setup.py
let vddp = v(xdut.vddp)
let en_l = v(xdut.en_l)
let qrst = v(xdut.qrst)
let en_seed = v(xdut.xlen.x)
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
set wr_singlescale
set wr_vecnames
wrdata setup.txt v(clk) v(pd) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vddp en_l qrst en_seed wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc

.end

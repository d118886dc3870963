Westor FAST read access, split and energy, and the SAFE split
* ============================================================================
* read_access.sp - FAST access, split and energy, SAFE split
* ============================================================================

.include ../spice/westor.spice
.include harness.spice
.include read_access_stimulus.spice

.param vdd=1.8
.param mode=1

* trtol=1 holds the truncation error seven times tighter than the default,
* so the steps stay short through the word-line pulse and grow to 100 ps in
* the quiet phases. At ss_cold and -40 C the access, split and energy come
* within 0.6, 0.9 and 0.3% of those with 20 ps steps at the default trtol,
* for 78% of the CPU.
.option trtol=1

.control
save v(clk) v(vdd_m) vidd#branch v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.bl0) v(xdut.blb0) v(xdut.sn0) v(xdut.snb0) v(xdut.bl1) v(xdut.blb1) v(xdut.sn1) v(xdut.snb1) v(xdut.bl2) v(xdut.blb2) v(xdut.sn2) v(xdut.snb2) v(xdut.bl3) v(xdut.blb3) v(xdut.sn3) v(xdut.snb3) v(xdut.bl4) v(xdut.blb4) v(xdut.sn4) v(xdut.snb4) v(xdut.bl5) v(xdut.blb5) v(xdut.sn5) v(xdut.snb5) v(xdut.bl6) v(xdut.blb6) v(xdut.sn6) v(xdut.snb6) v(xdut.bl7) v(xdut.blb7) v(xdut.sn7) v(xdut.snb7) v(xdut.bl8) v(xdut.blb8) v(xdut.sn8) v(xdut.snb8) v(xdut.bl9) v(xdut.blb9) v(xdut.sn9) v(xdut.snb9) v(xdut.bl10) v(xdut.blb10) v(xdut.sn10) v(xdut.snb10) v(xdut.bl11) v(xdut.blb11) v(xdut.sn11) v(xdut.snb11) v(xdut.bl12) v(xdut.blb12) v(xdut.sn12) v(xdut.snb12) v(xdut.bl13) v(xdut.blb13) v(xdut.sn13) v(xdut.snb13) v(xdut.bl14) v(xdut.blb14) v(xdut.sn14) v(xdut.snb14) v(xdut.bl15) v(xdut.blb15) v(xdut.sn15) v(xdut.snb15) v(xdut.sae) v(xdut.iso) v(xdut.pch_n) v(xdut.wl0) v(xdut.wl15) v(xdut.vddp) v(xdut.pa0_n) v(xdut.pa3_n)
tran 10p 110n 0 100p

* named columns for measure/read_access.py
let vdd = v(vdd_m)
let idd = i(vidd)
let bl0 = v(xdut.bl0)
let bl1 = v(xdut.bl1)
let bl2 = v(xdut.bl2)
let bl3 = v(xdut.bl3)
let bl4 = v(xdut.bl4)
let bl5 = v(xdut.bl5)
let bl6 = v(xdut.bl6)
let bl7 = v(xdut.bl7)
let bl8 = v(xdut.bl8)
let bl9 = v(xdut.bl9)
let bl10 = v(xdut.bl10)
let bl11 = v(xdut.bl11)
let bl12 = v(xdut.bl12)
let bl13 = v(xdut.bl13)
let bl14 = v(xdut.bl14)
let bl15 = v(xdut.bl15)
let blb0 = v(xdut.blb0)
let blb1 = v(xdut.blb1)
let blb2 = v(xdut.blb2)
let blb3 = v(xdut.blb3)
let blb4 = v(xdut.blb4)
let blb5 = v(xdut.blb5)
let blb6 = v(xdut.blb6)
let blb7 = v(xdut.blb7)
let blb8 = v(xdut.blb8)
let blb9 = v(xdut.blb9)
let blb10 = v(xdut.blb10)
let blb11 = v(xdut.blb11)
let blb12 = v(xdut.blb12)
let blb13 = v(xdut.blb13)
let blb14 = v(xdut.blb14)
let blb15 = v(xdut.blb15)
let sn0 = v(xdut.sn0)
let sn1 = v(xdut.sn1)
let sn2 = v(xdut.sn2)
let sn3 = v(xdut.sn3)
let sn4 = v(xdut.sn4)
let sn5 = v(xdut.sn5)
let sn6 = v(xdut.sn6)
let sn7 = v(xdut.sn7)
let sn8 = v(xdut.sn8)
let sn9 = v(xdut.sn9)
let sn10 = v(xdut.sn10)
let sn11 = v(xdut.sn11)
let sn12 = v(xdut.sn12)
let sn13 = v(xdut.sn13)
let sn14 = v(xdut.sn14)
let sn15 = v(xdut.sn15)
let snb0 = v(xdut.snb0)
let snb1 = v(xdut.snb1)
let snb2 = v(xdut.snb2)
let snb3 = v(xdut.snb3)
let snb4 = v(xdut.snb4)
let snb5 = v(xdut.snb5)
let snb6 = v(xdut.snb6)
let snb7 = v(xdut.snb7)
let snb8 = v(xdut.snb8)
let snb9 = v(xdut.snb9)
let snb10 = v(xdut.snb10)
let snb11 = v(xdut.snb11)
let snb12 = v(xdut.snb12)
let snb13 = v(xdut.snb13)
let snb14 = v(xdut.snb14)
let snb15 = v(xdut.snb15)
let sae = v(xdut.sae)
let iso = v(xdut.iso)
let pch_n = v(xdut.pch_n)
let wl0 = v(xdut.wl0)
let wl15 = v(xdut.wl15)
let vddp = v(xdut.vddp)
let pa0_n = v(xdut.pa0_n)
let pa3_n = v(xdut.pa3_n)
set wr_singlescale
set wr_vecnames
wrdata read_access.txt v(clk) vdd idd v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 snb0 snb1 snb2 snb3 snb4 snb5 snb6 snb7 snb8 snb9 snb10 snb11 snb12 snb13 snb14 snb15 sae iso pch_n wl0 wl15 vddp pa0_n pa3_n
.endc

.end

Westor FAST read access, split and energy
* ============================================================================
* read_access.sp - access, split and energy of FAST reads
* ============================================================================

.include ../spice/westor.spice
.include harness.spice
.include read_access_stimulus.spice

.param vdd=1.8
.param mode=1

.control
save v(clk) v(vdd_m) vidd#branch v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcol0.bl) v(xdut.xcol0.blb) v(xdut.xcol0.sn) v(xdut.xcol0.snb) v(xdut.xcol1.bl) v(xdut.xcol1.blb) v(xdut.xcol1.sn) v(xdut.xcol1.snb) v(xdut.xcol2.bl) v(xdut.xcol2.blb) v(xdut.xcol2.sn) v(xdut.xcol2.snb) v(xdut.xcol3.bl) v(xdut.xcol3.blb) v(xdut.xcol3.sn) v(xdut.xcol3.snb) v(xdut.xcol4.bl) v(xdut.xcol4.blb) v(xdut.xcol4.sn) v(xdut.xcol4.snb) v(xdut.xcol5.bl) v(xdut.xcol5.blb) v(xdut.xcol5.sn) v(xdut.xcol5.snb) v(xdut.xcol6.bl) v(xdut.xcol6.blb) v(xdut.xcol6.sn) v(xdut.xcol6.snb) v(xdut.xcol7.bl) v(xdut.xcol7.blb) v(xdut.xcol7.sn) v(xdut.xcol7.snb) v(xdut.xcol8.bl) v(xdut.xcol8.blb) v(xdut.xcol8.sn) v(xdut.xcol8.snb) v(xdut.xcol9.bl) v(xdut.xcol9.blb) v(xdut.xcol9.sn) v(xdut.xcol9.snb) v(xdut.xcol10.bl) v(xdut.xcol10.blb) v(xdut.xcol10.sn) v(xdut.xcol10.snb) v(xdut.xcol11.bl) v(xdut.xcol11.blb) v(xdut.xcol11.sn) v(xdut.xcol11.snb) v(xdut.xcol12.bl) v(xdut.xcol12.blb) v(xdut.xcol12.sn) v(xdut.xcol12.snb) v(xdut.xcol13.bl) v(xdut.xcol13.blb) v(xdut.xcol13.sn) v(xdut.xcol13.snb) v(xdut.xcol14.bl) v(xdut.xcol14.blb) v(xdut.xcol14.sn) v(xdut.xcol14.snb) v(xdut.xcol15.bl) v(xdut.xcol15.blb) v(xdut.xcol15.sn) v(xdut.xcol15.snb) v(xdut.sae) v(xdut.iso) v(xdut.pch_n)
tran 10p 80n 0 20p

* named columns for measure/read_access.py
let vdd = v(vdd_m)
let idd = i(vidd)
let bl0 = v(xdut.xcol0.bl)
let bl1 = v(xdut.xcol1.bl)
let bl2 = v(xdut.xcol2.bl)
let bl3 = v(xdut.xcol3.bl)
let bl4 = v(xdut.xcol4.bl)
let bl5 = v(xdut.xcol5.bl)
let bl6 = v(xdut.xcol6.bl)
let bl7 = v(xdut.xcol7.bl)
let bl8 = v(xdut.xcol8.bl)
let bl9 = v(xdut.xcol9.bl)
let bl10 = v(xdut.xcol10.bl)
let bl11 = v(xdut.xcol11.bl)
let bl12 = v(xdut.xcol12.bl)
let bl13 = v(xdut.xcol13.bl)
let bl14 = v(xdut.xcol14.bl)
let bl15 = v(xdut.xcol15.bl)
let blb0 = v(xdut.xcol0.blb)
let blb1 = v(xdut.xcol1.blb)
let blb2 = v(xdut.xcol2.blb)
let blb3 = v(xdut.xcol3.blb)
let blb4 = v(xdut.xcol4.blb)
let blb5 = v(xdut.xcol5.blb)
let blb6 = v(xdut.xcol6.blb)
let blb7 = v(xdut.xcol7.blb)
let blb8 = v(xdut.xcol8.blb)
let blb9 = v(xdut.xcol9.blb)
let blb10 = v(xdut.xcol10.blb)
let blb11 = v(xdut.xcol11.blb)
let blb12 = v(xdut.xcol12.blb)
let blb13 = v(xdut.xcol13.blb)
let blb14 = v(xdut.xcol14.blb)
let blb15 = v(xdut.xcol15.blb)
let sn0 = v(xdut.xcol0.sn)
let sn1 = v(xdut.xcol1.sn)
let sn2 = v(xdut.xcol2.sn)
let sn3 = v(xdut.xcol3.sn)
let sn4 = v(xdut.xcol4.sn)
let sn5 = v(xdut.xcol5.sn)
let sn6 = v(xdut.xcol6.sn)
let sn7 = v(xdut.xcol7.sn)
let sn8 = v(xdut.xcol8.sn)
let sn9 = v(xdut.xcol9.sn)
let sn10 = v(xdut.xcol10.sn)
let sn11 = v(xdut.xcol11.sn)
let sn12 = v(xdut.xcol12.sn)
let sn13 = v(xdut.xcol13.sn)
let sn14 = v(xdut.xcol14.sn)
let sn15 = v(xdut.xcol15.sn)
let snb0 = v(xdut.xcol0.snb)
let snb1 = v(xdut.xcol1.snb)
let snb2 = v(xdut.xcol2.snb)
let snb3 = v(xdut.xcol3.snb)
let snb4 = v(xdut.xcol4.snb)
let snb5 = v(xdut.xcol5.snb)
let snb6 = v(xdut.xcol6.snb)
let snb7 = v(xdut.xcol7.snb)
let snb8 = v(xdut.xcol8.snb)
let snb9 = v(xdut.xcol9.snb)
let snb10 = v(xdut.xcol10.snb)
let snb11 = v(xdut.xcol11.snb)
let snb12 = v(xdut.xcol12.snb)
let snb13 = v(xdut.xcol13.snb)
let snb14 = v(xdut.xcol14.snb)
let snb15 = v(xdut.xcol15.snb)
let sae = v(xdut.sae)
let iso = v(xdut.iso)
let pch_n = v(xdut.pch_n)
set wr_singlescale
set wr_vecnames
wrdata read_access.txt v(clk) vdd idd v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 snb0 snb1 snb2 snb3 snb4 snb5 snb6 snb7 snb8 snb9 snb10 snb11 snb12 snb13 snb14 snb15 sae iso pch_n
.endc

.end

* ============================================================================
* wake_stimulus.spice - wake bench sources
* ============================================================================
* Written by hand. Word 10 is written with 0xFFFF and read, PD is high from
* 50.2 to 80.2 ns, and the kept word is read from the edge at 90 ns, 9.8 ns
* after the release. Inputs change at the falling edge.

Vclk_src clk_src 0 PWL(
+ 0 0  10n 0  10.1n {vdd}  15n {vdd}  15.1n 0  20n 0
+ 20.1n {vdd}  25n {vdd}  25.1n 0  30n 0  30.1n {vdd}  35n {vdd}
+ 35.1n 0  40n 0  40.1n {vdd}  45n {vdd}  45.1n 0  50n 0
+ 50.1n {vdd}  55n {vdd}  55.1n 0  60n 0  60.1n {vdd}  65n {vdd}
+ 65.1n 0  70n 0  70.1n {vdd}  75n {vdd}  75.1n 0  80n 0
+ 80.1n {vdd}  85n {vdd}  85.1n 0  90n 0  90.1n {vdd}  95n {vdd}
+ 95.1n 0  100n 0)
Ven_src en_src 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  45n {vdd}  45.1n 0  85n 0
+ 85.1n {vdd}  100n {vdd})
Vwe_src we_src 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vmode_src mode_src 0 PWL(
+ 0 {vdd}  100n {vdd})
Vpd_src pd_src 0 PWL(
+ 0 {vdd}  10.2n {vdd}  10.3n 0  50.2n 0  50.3n {vdd}  80.2n {vdd}
+ 80.3n 0  100n 0)
Va_src0 a_src0 0 PWL(
+ 0 0  100n 0)
Va_src1 a_src1 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  100n {vdd})
Va_src2 a_src2 0 PWL(
+ 0 0  100n 0)
Va_src3 a_src3 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  100n {vdd})
Vd_src0 d_src0 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src1 d_src1 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src2 d_src2 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src3 d_src3 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src4 d_src4 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src5 d_src5 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src6 d_src6 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src7 d_src7 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src8 d_src8 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src9 d_src9 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src10 d_src10 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src11 d_src11 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src12 d_src12 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src13 d_src13 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src14 d_src14 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)
Vd_src15 d_src15 0 PWL(
+ 0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0  100n 0)

* ============================================================================
* model_tap.spice - tap chain block run for the real-number model
* ============================================================================
* Included by model/run.py below the corner's header, the cell netlist and
* the line loads (c_iso, c_sae, each per column).
* The chain sees a FAST read and then a SAFE read. RCLK and MODE come from
* sources through buf_2. RD_N drives the clock gate of a parked control
* block, and ISO and SAE drive 16 sense amplifiers and output latches with
* their lines, so every output carries its next stage.

.param edge     = 0.1n
.param ramp     = 2n
.param high     = 3.5n
.param period   = 7n
.param t_fast   = 3n
.param t_safe   = {t_fast + period}
.param t_mode   = {t_fast + period - 0.8n}
.param t_end    = {t_safe + period}
.csparam t_end  = {t_end}

* Sense amplifier loads read a 1 at a fixed split, so they resolve the same
* way in every cycle and never sit metastable.
.param load_split = 0.3

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The chain's VDDP passes a 0 V source so that its energy can be integrated.
* The loads have their own VDDP, because their energy belongs to other blocks.

vsup   vsup    0        pwl(0 0  {ramp} {vdd})
rvdd   vsup    vdd      0.5
rvddp  vsup    vddp_r   0.5
vtap   vddp_r  vddp     0
rload  vsup    vddp_l   0.5
vblb_l blb_l   0        pwl(0 0  {ramp} {vdd - load_split})

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vrclk_src rclk_src 0 pwl(0 0
+ {t_fast} 0  {t_fast+edge} {vdd}  {t_fast+high} {vdd}  {t_fast+high+edge} 0
+ {t_safe} 0  {t_safe+edge} {vdd}  {t_safe+high} {vdd}  {t_safe+high+edge} 0)
vmode_src mode_src 0 pwl(0 {vdd}  {t_mode} {vdd}  {t_mode+edge} 0)

xbrclk  rclk_src  0 0 vsup vsup rclk  sky130_fd_sc_hd__buf_2
xbmode  mode_src  0 0 vsup vsup mode  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Chain and loads
* ----------------------------------------------------------------------------

xtap rclk mode rd_n iso sae vddp vdd 0 sae_chain

* clock gate of the control block, with CLK and EN parked low
xctl 0 0 0 vddp_l rd_n rclk_l wclk_l aclk_l pch_l g_l gb_l gd_l gdb_l vddp_l vdd 0 control

* lines, as drawn in the column and along the row
ciso  iso  0  {16*c_iso}
csae  sae  0  {16*c_sae}
xrw 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 0 0 0 row_wires

xsa0  vddp_l blb_l iso sae sn0  snb0  vddp_l vdd 0 sense_amp
xsa1  vddp_l blb_l iso sae sn1  snb1  vddp_l vdd 0 sense_amp
xsa2  vddp_l blb_l iso sae sn2  snb2  vddp_l vdd 0 sense_amp
xsa3  vddp_l blb_l iso sae sn3  snb3  vddp_l vdd 0 sense_amp
xsa4  vddp_l blb_l iso sae sn4  snb4  vddp_l vdd 0 sense_amp
xsa5  vddp_l blb_l iso sae sn5  snb5  vddp_l vdd 0 sense_amp
xsa6  vddp_l blb_l iso sae sn6  snb6  vddp_l vdd 0 sense_amp
xsa7  vddp_l blb_l iso sae sn7  snb7  vddp_l vdd 0 sense_amp
xsa8  vddp_l blb_l iso sae sn8  snb8  vddp_l vdd 0 sense_amp
xsa9  vddp_l blb_l iso sae sn9  snb9  vddp_l vdd 0 sense_amp
xsa10 vddp_l blb_l iso sae sn10 snb10 vddp_l vdd 0 sense_amp
xsa11 vddp_l blb_l iso sae sn11 snb11 vddp_l vdd 0 sense_amp
xsa12 vddp_l blb_l iso sae sn12 snb12 vddp_l vdd 0 sense_amp
xsa13 vddp_l blb_l iso sae sn13 snb13 vddp_l vdd 0 sense_amp
xsa14 vddp_l blb_l iso sae sn14 snb14 vddp_l vdd 0 sense_amp
xsa15 vddp_l blb_l iso sae sn15 snb15 vddp_l vdd 0 sense_amp

xol0  sn0  snb0  sae 0 q0  vddp_l vdd 0 output_latch
xol1  sn1  snb1  sae 0 q1  vddp_l vdd 0 output_latch
xol2  sn2  snb2  sae 0 q2  vddp_l vdd 0 output_latch
xol3  sn3  snb3  sae 0 q3  vddp_l vdd 0 output_latch
xol4  sn4  snb4  sae 0 q4  vddp_l vdd 0 output_latch
xol5  sn5  snb5  sae 0 q5  vddp_l vdd 0 output_latch
xol6  sn6  snb6  sae 0 q6  vddp_l vdd 0 output_latch
xol7  sn7  snb7  sae 0 q7  vddp_l vdd 0 output_latch
xol8  sn8  snb8  sae 0 q8  vddp_l vdd 0 output_latch
xol9  sn9  snb9  sae 0 q9  vddp_l vdd 0 output_latch
xol10 sn10 snb10 sae 0 q10 vddp_l vdd 0 output_latch
xol11 sn11 snb11 sae 0 q11 vddp_l vdd 0 output_latch
xol12 sn12 snb12 sae 0 q12 vddp_l vdd 0 output_latch
xol13 sn13 snb13 sae 0 q13 vddp_l vdd 0 output_latch
xol14 sn14 snb14 sae 0 q14 vddp_l vdd 0 output_latch
xol15 sn15 snb15 sae 0 q15 vddp_l vdd 0 output_latch

.control
set num_threads=1
save v(rclk) v(vddp) i(vtap) v(rd_n) v(iso) v(sae) v(sn0) v(snb0)
tran 5p $&t_end 0 20p
let rclk = v(rclk)
let vddp = v(vddp)
let i_tap = i(vtap)
let rd_n = v(rd_n)
let iso = v(iso)
let sae = v(sae)
let sn = v(sn0)
let snb = v(snb0)
set wr_singlescale
set wr_vecnames
wrdata model_tap.txt rclk vddp i_tap rd_n iso sae sn snb
.endc

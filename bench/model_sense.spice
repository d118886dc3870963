* ============================================================================
* model_sense.spice - sense amplifier block run for the real-number model
* ============================================================================
* Included by model/run.py below the corner's header, the cell netlist, the
* line loads (c_sn, c_snb, c_q, each per column), the bitline splits
* (split_large, split_small) and the ISO and SAE sources.
* Three reads of a 1 after a reset of Q: a large split that raises Q, the
* same split again with Q already high, and a small split. ISO and SAE are
* the tap chain's own FAST waveforms from its block run, repeated in each
* cycle by model/run.py. The bitlines come from sources, and BLB falls
* while the word line would be open and is restored once ISO has reopened.

.param edge     = 0.1n
.param ramp     = 2n
.param period   = 7n
.param qrst_end = 2.5n
.param t_first  = 3n
.param t_second = {t_first + period}
.param t_third  = {t_second + period}
.param t_end    = {t_third + period}
.csparam t_end  = {t_end}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDP passes a 0 V source, and so do the bitlines, because the sense nodes
* are restored through the isolation gates from the bitlines.

vsup   vsup    0        pwl(0 0  {ramp} {vdd})
rvdd   vsup    vdd      0.5
rvddp  vsup    vddp_r   0.5
vsense vddp_r  vddp     0

vbl    bl_src  0        pwl(0 0  {ramp} {vdd})
vblm   bl_src  bl       0
vblbm  blb_src blb      0

vqrst_src qrst_src 0 pwl(0 {vdd}  {qrst_end} {vdd}  {qrst_end+edge} 0)
xbqrst    qrst_src 0 0 vsup vsup qrst sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Sense amplifier, output latch and Q load
* ----------------------------------------------------------------------------

xsa bl blb iso sae sn snb vddp vdd 0 sense_amp
xol sn snb sae qrst q vddp vdd 0 output_latch
csn  sn  0 {c_sn}
csnb snb 0 {c_snb}
cq   q   0 {c_q}

vq  q       q_load  0
xlq q_load  0 0 vsup vsup qload  sky130_fd_sc_hd__inv_2
cql q_load  0  20f

.control
set num_threads=1
save v(vddp) i(vsense) i(vblm) i(vblbm) v(bl) v(blb) v(iso) v(sae) v(sn) v(snb) v(q) i(vq)
tran 5p $&t_end 0 20p
let vddp = v(vddp)
let i_sense = i(vsense)
let i_bl = i(vblm)
let i_blb = i(vblbm)
let bl = v(bl)
let blb = v(blb)
let iso = v(iso)
let sae = v(sae)
let sn = v(sn)
let snb = v(snb)
let q = v(q)
let i_q = i(vq)
set wr_singlescale
set wr_vecnames
wrdata model_sense.txt vddp i_sense i_bl i_blb bl blb iso sae sn snb q i_q
.endc

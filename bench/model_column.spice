* ============================================================================
* model_column.spice - column block run for the real-number model
* ============================================================================
* Included by model/run.py below the corner's header and the cell netlist.
* Column A is written with a 0 and then a 1, and read twice while ISO stays
* open and SAE stays low. A short word-line pulse leaves a bitline drop that
* the sense nodes share once they have settled, which gives the capacitance
* that a read discharges. A held word line then shows the split at which the
* isolation gates stop passing. Its word line is driven straight from a
* source with 50 ps edges.
* Column B keeps both bitlines on sources, so the current of its cell 15 is
* the read current at a full bitline. Its word line is ramped straight from
* a source in the read, slowly enough for the current to follow the
* word-line level. Both cells hold a 1, so BLB falls.

.param edge      = 0.1n
.param ramp      = 2n
.param qrst_end  = 3n
.param wl_delay  = 0.2n
.param wl_edge   = 50p
.param hold      = 2n
.param pulse     = 30p
.param ramp_b    = 1.2n
.param high      = 3n
.param low       = 2n
.param step      = 0.2n

* cycle starts
.param t_w0  = 4n
.param t_w1  = {t_w0 + high + low}
.param t_rp  = {t_w1 + high + low}
.param t_rc  = {t_rp + high + low}
.param t_end = {t_rc + high + low}
.csparam t_end = {t_end}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDP of column A passes a 0 V source so that its energy can be integrated.

vsup   vsup    0       pwl(0 0  {ramp} {vdd})
rvdd   vsup    vdd     0.5
rvddp  vsup    vddp_r  0.5
vcol   vddp_r  vddp    0

* ----------------------------------------------------------------------------
* Control sources
* ----------------------------------------------------------------------------

vpch_src  pch_src  0  pwl(0 0
+ {t_w0} 0  {t_w0+edge} {vdd}  {t_w0+high} {vdd}  {t_w0+high+edge} 0
+ {t_w1} 0  {t_w1+edge} {vdd}  {t_w1+high} {vdd}  {t_w1+high+edge} 0
+ {t_rp} 0  {t_rp+edge} {vdd}  {t_rp+high+2*step} {vdd}  {t_rp+high+2*step+edge} 0
+ {t_rc} 0  {t_rc+edge} {vdd}  {t_rc+high+2*step} {vdd}  {t_rc+high+2*step+edge} 0)

vwclk_src wclk_src 0  pwl(0 0
+ {t_w0} 0  {t_w0+edge} {vdd}  {t_w0+high-0.1n} {vdd}  {t_w0+high-0.1n+edge} 0
+ {t_w1} 0  {t_w1+edge} {vdd}  {t_w1+high-0.1n} {vdd}  {t_w1+high-0.1n+edge} 0)

* data 0 then 1
vd_src    d_src    0  pwl(0 0  {t_w1-low/2} 0  {t_w1-low/2+edge} {vdd})
vdb_src   db_src   0  pwl(0 {vdd}  {t_w1-low/2} {vdd}  {t_w1-low/2+edge} 0)

vwl_a     wl15     0  pwl(0 0
+ {t_w0+wl_delay} 0  {t_w0+wl_delay+wl_edge} {vdd}  {t_w0+high+wl_delay} {vdd}  {t_w0+high+wl_delay+wl_edge} 0
+ {t_w1+wl_delay} 0  {t_w1+wl_delay+wl_edge} {vdd}  {t_w1+high+wl_delay} {vdd}  {t_w1+high+wl_delay+wl_edge} 0
+ {t_rp+wl_delay} 0  {t_rp+wl_delay+wl_edge} {vdd}  {t_rp+wl_delay+wl_edge+pulse} {vdd}  {t_rp+wl_delay+2*wl_edge+pulse} 0
+ {t_rc+wl_delay} 0  {t_rc+wl_delay+wl_edge} {vdd}  {t_rc+wl_delay+hold} {vdd}  {t_rc+wl_delay+hold+wl_edge} 0)

* ISO stays open and SAE low through the read
viso_src  iso_src  0  0
vsae_src  sae_src  0  0

vqrst_src qrst_src 0  pwl(0 {vdd}  {qrst_end} {vdd}  {qrst_end+edge} 0)

* column B writes its cell through its bitline sources in the first cycle
vbl_b     bl_b     0  pwl(0 0  {ramp} {vdd})
vblb_b    blb_b    0  pwl(0 0  {t_w0+high+wl_delay+edge} 0  {t_w0+high+wl_delay+2*edge} {vdd})
vwl_b     wl15_b   0  pwl(0 0
+ {t_w0+wl_delay} 0  {t_w0+wl_delay+edge} {vdd}  {t_w0+high+wl_delay} {vdd}  {t_w0+high+wl_delay+edge} 0
+ {t_rc+wl_delay} 0  {t_rc+wl_delay+ramp_b} {vdd}  {t_rc+wl_delay+hold} {vdd}  {t_rc+wl_delay+hold+edge} 0)

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------

xbpch   pch_src   0 0 vsup vsup pch_n  sky130_fd_sc_hd__buf_2
xbwclk  wclk_src  0 0 vsup vsup wclk   sky130_fd_sc_hd__buf_2
xbd     d_src     0 0 vsup vsup d      sky130_fd_sc_hd__buf_2
xbdb    db_src    0 0 vsup vsup db     sky130_fd_sc_hd__buf_2
xbiso   iso_src   0 0 vsup vsup iso    sky130_fd_sc_hd__buf_2
xbsae   sae_src   0 0 vsup vsup sae    sky130_fd_sc_hd__buf_2
xbqrst  qrst_src  0 0 vsup vsup qrst   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Columns and Q load
* ----------------------------------------------------------------------------

xcola 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pch_n wclk d db iso sae qrst q bl blb sn snb vddp vdd 0 column

xcolb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15_b
+ vsup 0 0 0 vsup 0 vsup q_b bl_b blb_b sn_b snb_b vdd vdd 0 column

vq     q       q_load  0
xlq    q_load  0 0 vsup vsup qload  sky130_fd_sc_hd__inv_2
cq     q_load  0  20f
xlqb   q_b     0 0 vsup vsup qload_b  sky130_fd_sc_hd__inv_2
cqb    q_b     0  20f

.control
set num_threads=1
save v(wl15_b) v(vsup) v(vddp) i(vcol) i(vq) i(vblb_b) v(pch_n) v(wl15) v(iso) v(sae) v(q) v(bl) v(blb) v(sn) v(snb)
tran 5p $&t_end 0 20p
let vdd = v(vsup)
let vddp = v(vddp)
let i_column = i(vcol)
let i_q = i(vq)
let i_cell = -i(vblb_b)
let pch_n = v(pch_n)
let wl = v(wl15)
let wl_b = v(wl15_b)
let iso = v(iso)
let sae = v(sae)
let q = v(q)
let bl = v(bl)
let blb = v(blb)
let sn = v(sn)
let snb = v(snb)
set wr_singlescale
set wr_vecnames
wrdata model_column.txt wl_b vdd vddp i_column i_q i_cell pch_n wl iso sae q bl blb sn snb
.endc

Westor column write and read on the nearest and farthest cell
* ============================================================================
* column.sp - one column alone, written and read through kit buffers
* ============================================================================

.include ../spice/column.spice

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Every figure is a source time, and each control passes one buf_2, so the
* offsets between source edges carry over to the column ports. The word lines
* pass a buf_16 on PA_N, for edges like those of the macro's 8/10 um gated
* predecoder into four 20/4 um NOR drivers, and then the macro's NOR driver
* with the rest of the row as its load. A cycle starts as PCH_N begins to rise. The read figures
* follow the FAST timing at ss_cold.
*
* wl_delay     PCH_N release to the fall of PA_N, 0.18 ns in a read and
*              0.23 ns in a write in a read_access run of the macro schematic
*              at ss_cold
* wl_pulse     PA_N low time at the source, for the macro's FAST window
*              3.1 sigmas narrow at ss_cold: 532.2 ps mean and 36.4 ps sigma
*              of the WL15 pulse at half VDDP over 30 samples, so 419 ps
*              (ss_cold run of make wl-pulse-mismatch on the design of
*              commit 2d004a9, Westor Word-Line Pulse Under Mismatch).
*              0.45 ns gives 416 ps at WL0 here at ss_cold without mismatch
* iso_delay    PA_N rise to ISO at the source, for the macro's PA_N rise to
*              ISO 3.1 sigmas short at ss_cold in the same run: 474.8 ps
*              mean, 22.8 ps sigma, so 404 ps. The kit buffers put the ports
*              27 ps closer than the sources, so 0.43 ns gives about 403 ps
* sae_delay    ISO to SAE at the source, for the macro's ISO to SAE 3.1
*              sigmas short at ss_cold in the same run: 597.6 ps mean,
*              26.1 ps sigma, so 517 ps; the ports come about 4 ps further
*              apart than the sources, so 0.51 ns gives about 514 ps
* read_high    cycle start to SAE fall. SAE stays high 1.4 ns, against about
*              2.4 ns in the macro, which is ample for the output latch
* write_high   word line held for the whole 5 ns high phase, as in the macro
* low          precharge phase, cut from 5 ns to 2 ns. The precharge is sized
*              to restore a written bitline within 10 mV in 1.5 ns at ss_cold
* step         spacing of the SAE, ISO and PCH_N falls, in that order
*              (Westor Architecture, section 3)
*
* In a write the macro schematic drops WCLK 0.3 ns and PCH_N 0.2 ns before the
* word line, so the precharge meets a cell that is still open. The bench
* keeps that order.

.param edge       = 0.1n
.param ramp       = 2n
.param qrst_end   = 3n
.param wl_delay   = 0.2n
.param wl_pulse   = 0.45n
.param iso_delay  = 0.43n
.param sae_delay  = 0.51n
.param read_high  = 3n
.param write_high = 5n
.param low        = 2n
.param step       = 0.2n

* offsets inside a cycle
.param wl_low     = {wl_pulse}
.param wl_off_r   = {wl_delay + wl_low}
.param iso_on     = {wl_off_r + iso_delay}
.param sae_on     = {iso_on + sae_delay}
.param iso_off    = {read_high + step}
.param pch_off_r  = {read_high + 2*step}
.param wclk_off   = {write_high - 0.1n}
.param pch_off_w  = {write_high}
.param wl_off_w   = {write_high + wl_delay}
.param data_at    = {-low/2}
.param read_len   = {read_high + low}
.param write_len  = {write_high + low}

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* The background write sets all 16 cells to 0, so every flip below is a real
* one and the read of a 1 at cell 0 meets 15 cells leaking the other way.
* Each read moves Q, which starts cleared.

.param t_bg = 4n
.param t_w1 = {t_bg + write_len}
.param t_r1 = {t_w1 + write_len}
.param t_w2 = {t_r1 + read_len}
.param t_r2 = {t_w2 + write_len}
.param t_w3 = {t_r2 + read_len}
.param t_r3 = {t_w3 + write_len}
.param t_w4 = {t_r3 + read_len}
.param t_r4 = {t_w4 + write_len}
.param t_end = {t_r4 + read_len}

.csparam t_r1  = {t_r1}
.csparam t_w2  = {t_w2}
.csparam t_r2  = {t_r2}
.csparam t_w3  = {t_w3}
.csparam t_r3  = {t_r3}
.csparam t_w4  = {t_w4}
.csparam t_r4  = {t_r4}
.csparam t_end = {t_end}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup   vsup  0     pwl(0 0  {ramp} {vdd})
rvdd   vsup  vdd   0.5
rvddp  vsup  vddp  0.5

* ----------------------------------------------------------------------------
* Control sources
* ----------------------------------------------------------------------------

vpch_src  pch_src  0  pwl(0 0
+ {t_bg} 0  {t_bg+edge} {vdd}  {t_bg+pch_off_w} {vdd}  {t_bg+pch_off_w+edge} 0
+ {t_w1} 0  {t_w1+edge} {vdd}  {t_w1+pch_off_w} {vdd}  {t_w1+pch_off_w+edge} 0
+ {t_r1} 0  {t_r1+edge} {vdd}  {t_r1+pch_off_r} {vdd}  {t_r1+pch_off_r+edge} 0
+ {t_w2} 0  {t_w2+edge} {vdd}  {t_w2+pch_off_w} {vdd}  {t_w2+pch_off_w+edge} 0
+ {t_r2} 0  {t_r2+edge} {vdd}  {t_r2+pch_off_r} {vdd}  {t_r2+pch_off_r+edge} 0
+ {t_w3} 0  {t_w3+edge} {vdd}  {t_w3+pch_off_w} {vdd}  {t_w3+pch_off_w+edge} 0
+ {t_r3} 0  {t_r3+edge} {vdd}  {t_r3+pch_off_r} {vdd}  {t_r3+pch_off_r+edge} 0
+ {t_w4} 0  {t_w4+edge} {vdd}  {t_w4+pch_off_w} {vdd}  {t_w4+pch_off_w+edge} 0
+ {t_r4} 0  {t_r4+edge} {vdd}  {t_r4+pch_off_r} {vdd}  {t_r4+pch_off_r+edge} 0)

vwclk_src wclk_src 0  pwl(0 0
+ {t_bg} 0  {t_bg+edge} {vdd}  {t_bg+wclk_off} {vdd}  {t_bg+wclk_off+edge} 0
+ {t_w1} 0  {t_w1+edge} {vdd}  {t_w1+wclk_off} {vdd}  {t_w1+wclk_off+edge} 0
+ {t_w2} 0  {t_w2+edge} {vdd}  {t_w2+wclk_off} {vdd}  {t_w2+wclk_off+edge} 0
+ {t_w3} 0  {t_w3+edge} {vdd}  {t_w3+wclk_off} {vdd}  {t_w3+wclk_off+edge} 0
+ {t_w4} 0  {t_w4+edge} {vdd}  {t_w4+wclk_off} {vdd}  {t_w4+wclk_off+edge} 0)

* data 0, 1, 0, 1, 0 in the five writes
vd_src    d_src    0  pwl(0 0
+ {t_w1+data_at} 0      {t_w1+data_at+edge} {vdd}
+ {t_w2+data_at} {vdd}  {t_w2+data_at+edge} 0
+ {t_w3+data_at} 0      {t_w3+data_at+edge} {vdd}
+ {t_w4+data_at} {vdd}  {t_w4+data_at+edge} 0)

vdb_src   db_src   0  pwl(0 {vdd}
+ {t_w1+data_at} {vdd}  {t_w1+data_at+edge} 0
+ {t_w2+data_at} 0      {t_w2+data_at+edge} {vdd}
+ {t_w3+data_at} {vdd}  {t_w3+data_at+edge} 0
+ {t_w4+data_at} 0      {t_w4+data_at+edge} {vdd})

* Row decode as in the macro: PA_N pulses for a group of four rows and
* PB_N picks the row in it. The farthest cell (WL0) is in group 0 and the
* nearest (WL15) in group 3, and every group takes the background write.
vpa0_src  pa0_src  0  pwl(0 {vdd}
+ {t_bg+wl_delay} {vdd}  {t_bg+wl_delay+edge} 0  {t_bg+wl_off_w} 0  {t_bg+wl_off_w+edge} {vdd}
+ {t_w1+wl_delay} {vdd}  {t_w1+wl_delay+edge} 0  {t_w1+wl_off_w} 0  {t_w1+wl_off_w+edge} {vdd}
+ {t_r1+wl_delay} {vdd}  {t_r1+wl_delay+edge} 0  {t_r1+wl_off_r} 0  {t_r1+wl_off_r+edge} {vdd}
+ {t_w2+wl_delay} {vdd}  {t_w2+wl_delay+edge} 0  {t_w2+wl_off_w} 0  {t_w2+wl_off_w+edge} {vdd}
+ {t_r2+wl_delay} {vdd}  {t_r2+wl_delay+edge} 0  {t_r2+wl_off_r} 0  {t_r2+wl_off_r+edge} {vdd})

vpa3_src  pa3_src  0  pwl(0 {vdd}
+ {t_bg+wl_delay} {vdd}  {t_bg+wl_delay+edge} 0  {t_bg+wl_off_w} 0  {t_bg+wl_off_w+edge} {vdd}
+ {t_w3+wl_delay} {vdd}  {t_w3+wl_delay+edge} 0  {t_w3+wl_off_w} 0  {t_w3+wl_off_w+edge} {vdd}
+ {t_r3+wl_delay} {vdd}  {t_r3+wl_delay+edge} 0  {t_r3+wl_off_r} 0  {t_r3+wl_off_r+edge} {vdd}
+ {t_w4+wl_delay} {vdd}  {t_w4+wl_delay+edge} 0  {t_w4+wl_off_w} 0  {t_w4+wl_off_w+edge} {vdd}
+ {t_r4+wl_delay} {vdd}  {t_r4+wl_delay+edge} 0  {t_r4+wl_off_r} 0  {t_r4+wl_off_r+edge} {vdd})

vpax_src  pax_src  0  pwl(0 {vdd}
+ {t_bg+wl_delay} {vdd}  {t_bg+wl_delay+edge} 0  {t_bg+wl_off_w} 0  {t_bg+wl_off_w+edge} {vdd})

* PB_N settles in the low phase, as the static predecoder does
vpb0_src  pb0_src  0  pwl(0 {vdd}
+ {t_bg+data_at} {vdd}  {t_bg+data_at+edge} 0  {t_w3+data_at} 0  {t_w3+data_at+edge} {vdd})

vpb3_src  pb3_src  0  pwl(0 {vdd}
+ {t_bg+data_at} {vdd}  {t_bg+data_at+edge} 0  {t_w1+data_at} 0  {t_w1+data_at+edge} {vdd}
+ {t_w3+data_at} {vdd}  {t_w3+data_at+edge} 0)

vpbx_src  pbx_src  0  pwl(0 {vdd}
+ {t_bg+data_at} {vdd}  {t_bg+data_at+edge} 0  {t_w1+data_at} 0  {t_w1+data_at+edge} {vdd})

viso_src  iso_src  0  pwl(0 0
+ {t_r1+iso_on} 0  {t_r1+iso_on+edge} {vdd}  {t_r1+iso_off} {vdd}  {t_r1+iso_off+edge} 0
+ {t_r2+iso_on} 0  {t_r2+iso_on+edge} {vdd}  {t_r2+iso_off} {vdd}  {t_r2+iso_off+edge} 0
+ {t_r3+iso_on} 0  {t_r3+iso_on+edge} {vdd}  {t_r3+iso_off} {vdd}  {t_r3+iso_off+edge} 0
+ {t_r4+iso_on} 0  {t_r4+iso_on+edge} {vdd}  {t_r4+iso_off} {vdd}  {t_r4+iso_off+edge} 0)

vsae_src  sae_src  0  pwl(0 0
+ {t_r1+sae_on} 0  {t_r1+sae_on+edge} {vdd}  {t_r1+read_high} {vdd}  {t_r1+read_high+edge} 0
+ {t_r2+sae_on} 0  {t_r2+sae_on+edge} {vdd}  {t_r2+read_high} {vdd}  {t_r2+read_high+edge} 0
+ {t_r3+sae_on} 0  {t_r3+sae_on+edge} {vdd}  {t_r3+read_high} {vdd}  {t_r3+read_high+edge} 0
+ {t_r4+sae_on} 0  {t_r4+sae_on+edge} {vdd}  {t_r4+read_high} {vdd}  {t_r4+read_high+edge} 0)

* Q cleared through the supply ramp, then released for good
vqrst_src qrst_src 0  pwl(0 {vdd}  {qrst_end} {vdd}  {qrst_end+edge} 0)

* ----------------------------------------------------------------------------
* Row drivers and row load
* ----------------------------------------------------------------------------
* The sign-off of the slice holds every project cell that its bench
* instantiates to a layout, and wordline_driver and bitcell have none of
* their own. Their devices are therefore repeated here, and a test checks
* them against the leaf netlists.

.subckt row_driver pa_n pb_n wl vddp vdd vss
xmpb p0 pb_n vddp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmpa wl pa_n p0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xmna wl pa_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmnb wl pb_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends row_driver

.subckt row_cell bl blb wl vdd vss
xmu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmd1 q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmd2 qb q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xma1 bl wl q vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xma2 blb wl qb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends row_cell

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

xbpa0   pa0_src   0 0 vsup vsup pa0_n  sky130_fd_sc_hd__buf_16
xbpa1   pax_src   0 0 vsup vsup pa1_n  sky130_fd_sc_hd__buf_16
xbpa2   pax_src   0 0 vsup vsup pa2_n  sky130_fd_sc_hd__buf_16
xbpa3   pa3_src   0 0 vsup vsup pa3_n  sky130_fd_sc_hd__buf_16
xbpb0   pb0_src   0 0 vsup vsup pb0_n  sky130_fd_sc_hd__buf_2
xbpb1   pbx_src   0 0 vsup vsup pb1_n  sky130_fd_sc_hd__buf_2
xbpb2   pbx_src   0 0 vsup vsup pb2_n  sky130_fd_sc_hd__buf_2
xbpb3   pb3_src   0 0 vsup vsup pb3_n  sky130_fd_sc_hd__buf_2

* Word lines from the macro's own NOR drivers, so each PA_N carries four
* driver inputs as in the macro
xwd0    pa0_n pb0_n wl0  vddp vdd 0 row_driver
xwd1    pa0_n pb1_n wl1  vddp vdd 0 row_driver
xwd2    pa0_n pb2_n wl2  vddp vdd 0 row_driver
xwd3    pa0_n pb3_n wl3  vddp vdd 0 row_driver
xwd4    pa1_n pb0_n wl4  vddp vdd 0 row_driver
xwd5    pa1_n pb1_n wl5  vddp vdd 0 row_driver
xwd6    pa1_n pb2_n wl6  vddp vdd 0 row_driver
xwd7    pa1_n pb3_n wl7  vddp vdd 0 row_driver
xwd8    pa2_n pb0_n wl8  vddp vdd 0 row_driver
xwd9    pa2_n pb1_n wl9  vddp vdd 0 row_driver
xwd10   pa2_n pb2_n wl10 vddp vdd 0 row_driver
xwd11   pa2_n pb3_n wl11 vddp vdd 0 row_driver
xwd12   pa3_n pb0_n wl12 vddp vdd 0 row_driver
xwd13   pa3_n pb1_n wl13 vddp vdd 0 row_driver
xwd14   pa3_n pb2_n wl14 vddp vdd 0 row_driver
xwd15   pa3_n pb3_n wl15 vddp vdd 0 row_driver

* ----------------------------------------------------------------------------
* Column and Q load
* ----------------------------------------------------------------------------

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk d db iso sae qrst q bl blb sn snb vddp vdd 0 column

xlq    q  0 0 vsup vsup qload  sky130_fd_sc_hd__inv_2
cq     q  0  20f

* The rest of the row on the two word lines that are read. In the macro each
* word line carries 16 cells, 16 shares of the drawn wire (0.82 fF each in
* the extraction) and 3 fF from the driver to the array edge. The other 15
* cells have their bitlines tied so that the first pulse writes them, and
* none sits at its metastable point.
.subckt row_rest wl bl blb vdd vss
xc1  bl blb wl vdd vss row_cell
xc2  bl blb wl vdd vss row_cell
xc3  bl blb wl vdd vss row_cell
xc4  bl blb wl vdd vss row_cell
xc5  bl blb wl vdd vss row_cell
xc6  bl blb wl vdd vss row_cell
xc7  bl blb wl vdd vss row_cell
xc8  bl blb wl vdd vss row_cell
xc9  bl blb wl vdd vss row_cell
xc10 bl blb wl vdd vss row_cell
xc11 bl blb wl vdd vss row_cell
xc12 bl blb wl vdd vss row_cell
xc13 bl blb wl vdd vss row_cell
xc14 bl blb wl vdd vss row_cell
xc15 bl blb wl vdd vss row_cell
cwire wl vss 15.3f
.ends row_rest

xrow0  wl0  vddp 0 vdd 0 row_rest
xrow15 wl15 vddp 0 vdd 0 row_rest

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Reads 1 and 3 expect a 1 (BLB and SNB fall), reads 2 and 4 a 0, and each
* split is signed so that the expected direction is positive. A write is
* judged on the bitlines of the read after it, where the cell shows itself,
* and counts as failed unless they show the written value by 20 mV. Q of that
* read counts as a read error, so a sense failure is not counted twice. A
* read that never opened its cell fails both. Q is read as SAE falls, and
* again at the next read or at the end, to catch a latch that loses its bit
* through precharge or a write. Every measure has its own name and none is
* defined before it, so a failed one leaves an undefined vector and no
* figure that rests on it.

.control
set num_threads=1
save v(vsup) v(pch_n) v(wclk) v(wl0) v(wl15) v(iso) v(sae) v(q) v(bl) v(blb) v(sn) v(snb)
tran 10p $&t_end 0 25p

let level   = v(vsup)[length(v(vsup)) - 1]
let half    = level / 2
let quarter = level / 4
let last    = t_end - 20p
let bitline = v(bl) - v(blb)
let sense   = v(sn) - v(snb)

* bitline split as ISO closes
meas tran bitline_1 find bitline when v(iso)=$&half rise=1 from=$&t_r1 to=$&t_w2
meas tran bitline_2 find bitline when v(iso)=$&half rise=1 from=$&t_r2 to=$&t_w3
meas tran bitline_3 find bitline when v(iso)=$&half rise=1 from=$&t_r3 to=$&t_w4
meas tran bitline_4 find bitline when v(iso)=$&half rise=1 from=$&t_r4 to=$&t_end

* sense-node split as the tail starts to conduct
meas tran sense_1 find sense when v(sae)=$&quarter rise=1 from=$&t_r1 to=$&t_w2
meas tran sense_2 find sense when v(sae)=$&quarter rise=1 from=$&t_r2 to=$&t_w3
meas tran sense_3 find sense when v(sae)=$&quarter rise=1 from=$&t_r3 to=$&t_w4
meas tran sense_4 find sense when v(sae)=$&quarter rise=1 from=$&t_r4 to=$&t_end

* Q as SAE falls, and held into the next read
meas tran q_1 find v(q) when v(sae)=$&half fall=1 from=$&t_r1 to=$&t_w2
meas tran q_2 find v(q) when v(sae)=$&half fall=1 from=$&t_r2 to=$&t_w3
meas tran q_3 find v(q) when v(sae)=$&half fall=1 from=$&t_r3 to=$&t_w4
meas tran q_4 find v(q) when v(sae)=$&half fall=1 from=$&t_r4 to=$&t_end
meas tran held_1 find v(q) at=$&t_r2
meas tran held_2 find v(q) at=$&t_r3
meas tran held_3 find v(q) at=$&t_r4
meas tran held_4 find v(q) at=$&last

* word-line pulse at the port, first read
meas tran wl_on when v(wl0)=$&half rise=1 from=$&t_r1 to=$&t_w2
meas tran wl_off when v(wl0)=$&half fall=1 from=$&t_r1 to=$&t_w2
meas tran wl_top max v(wl0) from=$&t_r1 to=$&t_w2

* signed splits, expected direction positive
let split_1 = sense_1
let split_2 = -sense_2
let split_3 = sense_3
let split_4 = -sense_4
let swing_1 = bitline_1
let swing_2 = -bitline_2
let swing_3 = bitline_3
let swing_4 = -bitline_4

* Smallest of two by arithmetic. A vector filled in place would keep its
* initial values where a measure failed.
let split_far = (split_1 + split_2 - abs(split_1 - split_2)) / 2
let split_near = (split_3 + split_4 - abs(split_3 - split_4)) / 2
let split_least = (split_far + split_near - abs(split_far - split_near)) / 2
let swing_far = (swing_1 + swing_2 - abs(swing_1 - swing_2)) / 2
let swing_near = (swing_3 + swing_4 - abs(swing_3 - swing_4)) / 2
let swing_least = (swing_far + swing_near - abs(swing_far - swing_near)) / 2

* figures
let split_mv = 1000 * split_least
let split_far_mv = 1000 * split_far
let split_near_mv = 1000 * split_near
let bitline_split_mv = 1000 * swing_least
let wl_pulse_ps = 1e12 * (wl_off - wl_on)
let wl_peak_v = wl_top
let read_errors_far = ((q_1 lt half) or (held_1 lt half)) + ((q_2 gt half) or (held_2 gt half))
let read_errors_near = ((q_3 lt half) or (held_3 lt half)) + ((q_4 gt half) or (held_4 gt half))
let read_errors = read_errors_far + read_errors_near
let read_errors_one = ((q_1 lt half) or (held_1 lt half)) + ((q_3 lt half) or (held_3 lt half))
let read_errors_zero = ((q_2 gt half) or (held_2 gt half)) + ((q_4 gt half) or (held_4 gt half))
let split_one = (split_1 + split_3 - abs(split_1 - split_3)) / 2
let split_zero = (split_2 + split_4 - abs(split_2 - split_4)) / 2
let split_one_mv = 1000 * split_one
let split_zero_mv = 1000 * split_zero
let write_errors = (swing_1 lt 20m) + (swing_2 lt 20m) + (swing_3 lt 20m) + (swing_4 lt 20m)
let errors = read_errors + write_errors

echo "read_errors = $&read_errors"
echo "write_errors = $&write_errors"
echo "errors = $&errors"
echo "split_mv = $&split_mv"
echo "split_far_mv = $&split_far_mv"
echo "split_near_mv = $&split_near_mv"
echo "read_errors_one = $&read_errors_one"
echo "read_errors_zero = $&read_errors_zero"
echo "split_one_mv = $&split_one_mv"
echo "split_zero_mv = $&split_zero_mv"
echo "bitline_split_mv = $&bitline_split_mv"
echo "wl_pulse_ps = $&wl_pulse_ps"
echo "wl_peak_v = $&wl_peak_v"
.endc

.end

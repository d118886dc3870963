* ============================================================================
* model_decode.spice - clock and decode block run for the real-number model
* ============================================================================
* Included by model/run.py below the corner's header, the cell netlist, the
* line loads (c_wl, c_pch, c_wclk, each per column) and the RD_N source.
* A write of word 15, a FAST read and a SAFE read, one edge each. RD_N is
* the tap chain's own waveform from its block run, placed in each read by
* model/run.py, because the chain is the next block and the clock gate's
* input. The word line drives a row of 16 cells, and PCH_N and WCLK drive
* the precharge and write driver of every column.

.param edge     = 0.1n
.param ramp     = 2n
.param hold     = 0.1n
.param high     = 3.5n
.param period   = 7n
.param t_write  = 4n
.param t_pins   = {t_write - 1.5n}
.param t_fast   = {t_write + period}
.param t_safe   = {t_fast + period}
.param t_end    = {t_safe + period}
.csparam t_end  = {t_end}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The decode VDDP passes a 0 V source so that its energy can be integrated.
* Cells and column loads sit on their own supply.

vsup   vsup    0        pwl(0 0  {ramp} {vdd})
rvdd   vsup    vdd      0.5
rvddp  vsup    vddp_r   0.5
vdec   vddp_r  vddp     0
rload  vsup    vddp_l   0.5

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* EN, WE and A are taken at the first edge and stay, so the last two edges
* are reads of word 15. D stays low.

vclk_src clk_src 0 pwl(0 0
+ {t_write} 0  {t_write+edge} {vdd}  {t_write+high} {vdd}  {t_write+high+edge} 0
+ {t_fast}  0  {t_fast+edge}  {vdd}  {t_fast+high}  {vdd}  {t_fast+high+edge}  0
+ {t_safe}  0  {t_safe+edge}  {vdd}  {t_safe+high}  {vdd}  {t_safe+high+edge}  0)
ven_src  en_src  0 pwl(0 0  {t_pins} 0  {t_pins+edge} {vdd})
vwe_src  we_src  0 pwl(0 0  {t_pins} 0  {t_pins+edge} {vdd}
+ {t_write+hold} {vdd}  {t_write+hold+edge} 0)
va_src   a_src   0 pwl(0 0  {t_pins} 0  {t_pins+edge} {vdd})

xbclk  clk_src  0 0 vsup vsup clk  sky130_fd_sc_hd__clkbuf_4
xben   en_src   0 0 vsup vsup en   sky130_fd_sc_hd__buf_2
xbwe   we_src   0 0 vsup vsup we   sky130_fd_sc_hd__buf_2
xba0   a_src    0 0 vsup vsup a0   sky130_fd_sc_hd__buf_2
xba1   a_src    0 0 vsup vsup a1   sky130_fd_sc_hd__buf_2
xba2   a_src    0 0 vsup vsup a2   sky130_fd_sc_hd__buf_2
xba3   a_src    0 0 vsup vsup a3   sky130_fd_sc_hd__buf_2
xbd    0        0 0 vsup vsup d    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Input latches and control
* ----------------------------------------------------------------------------

xlen  en g gb 0 en_l en_lb vddp vdd 0 input_latch
xlwe  we g gb 0 we_l we_lb vddp vdd 0 input_latch
xla0  a0 g gb 0 la0 la0b vddp vdd 0 input_latch
xla1  a1 g gb 0 la1 la1b vddp vdd 0 input_latch
xla2  a2 g gb 0 la2 la2b vddp vdd 0 input_latch
xla3  a3 g gb 0 la3 la3b vddp vdd 0 input_latch
xld0  d gd gdb 0 ld0  ld0b  vddp vdd 0 input_latch
xld1  d gd gdb 0 ld1  ld1b  vddp vdd 0 input_latch
xld2  d gd gdb 0 ld2  ld2b  vddp vdd 0 input_latch
xld3  d gd gdb 0 ld3  ld3b  vddp vdd 0 input_latch
xld4  d gd gdb 0 ld4  ld4b  vddp vdd 0 input_latch
xld5  d gd gdb 0 ld5  ld5b  vddp vdd 0 input_latch
xld6  d gd gdb 0 ld6  ld6b  vddp vdd 0 input_latch
xld7  d gd gdb 0 ld7  ld7b  vddp vdd 0 input_latch
xld8  d gd gdb 0 ld8  ld8b  vddp vdd 0 input_latch
xld9  d gd gdb 0 ld9  ld9b  vddp vdd 0 input_latch
xld10 d gd gdb 0 ld10 ld10b vddp vdd 0 input_latch
xld11 d gd gdb 0 ld11 ld11b vddp vdd 0 input_latch
xld12 d gd gdb 0 ld12 ld12b vddp vdd 0 input_latch
xld13 d gd gdb 0 ld13 ld13b vddp vdd 0 input_latch
xld14 d gd gdb 0 ld14 ld14b vddp vdd 0 input_latch
xld15 d gd gdb 0 ld15 ld15b vddp vdd 0 input_latch

xctl clk en_l we_l we_lb rd_n rclk wclk aclk pch_n g gb gd gdb vddp vdd 0 control

* tap chain as the load of RCLK, its outputs left to itself
xtap rclk vddp_l rd_tap iso_tap sae_tap vddp_l vdd 0 sae_chain

* ----------------------------------------------------------------------------
* Decode and word lines
* ----------------------------------------------------------------------------

xpda la2 la2b la3 la3b aclk pa0_n pa1_n pa2_n pa3_n vddp vdd 0 predecoder
xpdb la0 la0b la1 la1b pb0_n pb1_n pb2_n pb3_n vddp vdd 0 predecoder_static

xwl0  pa0_n pb0_n wl0  vddp vdd 0 wordline_driver
xwl1  pa0_n pb1_n wl1  vddp vdd 0 wordline_driver
xwl2  pa0_n pb2_n wl2  vddp vdd 0 wordline_driver
xwl3  pa0_n pb3_n wl3  vddp vdd 0 wordline_driver
xwl4  pa1_n pb0_n wl4  vddp vdd 0 wordline_driver
xwl5  pa1_n pb1_n wl5  vddp vdd 0 wordline_driver
xwl6  pa1_n pb2_n wl6  vddp vdd 0 wordline_driver
xwl7  pa1_n pb3_n wl7  vddp vdd 0 wordline_driver
xwl8  pa2_n pb0_n wl8  vddp vdd 0 wordline_driver
xwl9  pa2_n pb1_n wl9  vddp vdd 0 wordline_driver
xwl10 pa2_n pb2_n wl10 vddp vdd 0 wordline_driver
xwl11 pa2_n pb3_n wl11 vddp vdd 0 wordline_driver
xwl12 pa3_n pb0_n wl12 vddp vdd 0 wordline_driver
xwl13 pa3_n pb1_n wl13 vddp vdd 0 wordline_driver
xwl14 pa3_n pb2_n wl14 vddp vdd 0 wordline_driver
xwl15 pa3_n pb3_n wl15 vddp vdd 0 wordline_driver

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The selected row holds 16 cells on precharged bitlines. The other rows
* stay low and carry their wire only.

xrw wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_n wclk 0 0 0 g gb gd gdb aclk 0 row_wires
cwl   wl15  0  {16*c_wl}
cpch  pch_n 0  {16*c_pch}
cwclk wclk  0  {16*c_wclk}

xc0  vddp_l vddp_l wl15 vdd 0 bitcell
xc1  vddp_l vddp_l wl15 vdd 0 bitcell
xc2  vddp_l vddp_l wl15 vdd 0 bitcell
xc3  vddp_l vddp_l wl15 vdd 0 bitcell
xc4  vddp_l vddp_l wl15 vdd 0 bitcell
xc5  vddp_l vddp_l wl15 vdd 0 bitcell
xc6  vddp_l vddp_l wl15 vdd 0 bitcell
xc7  vddp_l vddp_l wl15 vdd 0 bitcell
xc8  vddp_l vddp_l wl15 vdd 0 bitcell
xc9  vddp_l vddp_l wl15 vdd 0 bitcell
xc10 vddp_l vddp_l wl15 vdd 0 bitcell
xc11 vddp_l vddp_l wl15 vdd 0 bitcell
xc12 vddp_l vddp_l wl15 vdd 0 bitcell
xc13 vddp_l vddp_l wl15 vdd 0 bitcell
xc14 vddp_l vddp_l wl15 vdd 0 bitcell
xc15 vddp_l vddp_l wl15 vdd 0 bitcell

* Precharge devices between equal supplies and write drivers on grounded
* bitlines present their gates and pass no current.
xpch0  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch1  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch2  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch3  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch4  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch5  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch6  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch7  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch8  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch9  vddp_l vddp_l pch_n vddp_l vdd precharge
xpch10 vddp_l vddp_l pch_n vddp_l vdd precharge
xpch11 vddp_l vddp_l pch_n vddp_l vdd precharge
xpch12 vddp_l vddp_l pch_n vddp_l vdd precharge
xpch13 vddp_l vddp_l pch_n vddp_l vdd precharge
xpch14 vddp_l vddp_l pch_n vddp_l vdd precharge
xpch15 vddp_l vddp_l pch_n vddp_l vdd precharge

xwd0  0 0 wclk ld0 ld0b 0 write_driver
xwd1  0 0 wclk ld1 ld1b 0 write_driver
xwd2  0 0 wclk ld2 ld2b 0 write_driver
xwd3  0 0 wclk ld3 ld3b 0 write_driver
xwd4  0 0 wclk ld4 ld4b 0 write_driver
xwd5  0 0 wclk ld5 ld5b 0 write_driver
xwd6  0 0 wclk ld6 ld6b 0 write_driver
xwd7  0 0 wclk ld7 ld7b 0 write_driver
xwd8  0 0 wclk ld8 ld8b 0 write_driver
xwd9  0 0 wclk ld9 ld9b 0 write_driver
xwd10 0 0 wclk ld10 ld10b 0 write_driver
xwd11 0 0 wclk ld11 ld11b 0 write_driver
xwd12 0 0 wclk ld12 ld12b 0 write_driver
xwd13 0 0 wclk ld13 ld13b 0 write_driver
xwd14 0 0 wclk ld14 ld14b 0 write_driver
xwd15 0 0 wclk ld15 ld15b 0 write_driver

.control
set num_threads=1
save v(clk) v(vddp) i(vdec) v(rclk) v(rd_n) v(aclk) v(wl15)
tran 5p $&t_end 0 20p
let clk = v(clk)
let vddp = v(vddp)
let i_decode = i(vdec)
let rclk = v(rclk)
let rd_n = v(rd_n)
let aclk = v(aclk)
let wl = v(wl15)
set wr_singlescale
set wr_vecnames
wrdata model_decode.txt clk vddp i_decode rclk rd_n aclk wl
.endc

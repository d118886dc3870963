Westor bitcell read butterfly
* ============================================================================
* snm.sp - read butterfly of the bitcell
* ============================================================================
* Each half of the butterfly comes from its own intact cell, with a source
* placed on the hierarchical storage node. Curve A needs only MD1, MU1 and MA1
* and curve B only MD2, MU2 and MA2, so under mismatch the pair has the same
* statistics as one cell.

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Read condition
* ----------------------------------------------------------------------------

vvdd   vdd  0  {vdd}
vbl    bl   0  {vdd}
vblb   blb  0  {vdd}
vwl    wl   0  {vdd}

xcurve_a  bl  blb  wl  vdd  0  bitcell
xcurve_b  bl  blb  wl  vdd  0  bitcell

* ----------------------------------------------------------------------------
* Forced storage nodes
* ----------------------------------------------------------------------------

vsweep     x  0              0
vforce_qb  x  xcurve_a.qb    0
vforce_q   x  xcurve_b.q     0

.dc vsweep 0 {vdd} 2m

.control
set num_threads=1
run

let y1 = v(xcurve_a.q)
let y2 = v(xcurve_b.qb)

set wr_singlescale
set wr_vecnames
wrdata butterfly.txt x y1 y2
.endc

.end

Westor sense amplifier input offset by bisection
* ============================================================================
* sa_offset.sp - input offset of the sense amplifier
* ============================================================================

.param vdd = 1.8
.param vin = 0
.param vcm = 0.05

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdd   vdd   0  {vdd}
vvddp  vddp  0  {vdd}
vvss   vss   0  0

* ----------------------------------------------------------------------------
* Bitlines
* ----------------------------------------------------------------------------
* The split vin (BLB above BL) is applied about a common drop vcm, so at
* vin = 100 mV the line BLB stays at the rail and BL falls by exactly 100 mV.

vbl    bl_source   0  pwl(0 {vdd}  100p {vdd}  350p {vdd - vcm - vin/2})
vblb   blb_source  0  pwl(0 {vdd}  100p {vdd}  350p {vdd - vcm + vin/2})

xrbl   bl_source   bl   vss  sky130_fd_pr__res_high_po  w=0.35  l=1
xrblb  blb_source  blb  vss  sky130_fd_pr__res_high_po  w=0.35  l=1
cbl    bl          0    25f
cblb   blb         0    25f

* ----------------------------------------------------------------------------
* Isolation and sense enable
* ----------------------------------------------------------------------------

viso   iso_source  0  pwl(0 0  500p 0  600p {vdd})
vsae   sae_source  0  pwl(0 0  650p 0  750p {vdd})

xbiso  iso_source  vss  vss  vdd  vdd  iso  sky130_fd_sc_hd__buf_2
xbsae  sae_source  vss  vss  vdd  vdd  sae  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------------

xdut   bl  blb  iso  sae  sn  snb  vddp  vdd  vss  sense_amp

* ----------------------------------------------------------------------------
* Next stage and wire
* ----------------------------------------------------------------------------

xol    sn  snb  sae  0  q  vddp  vdd  vss  output_latch
cq     q   0    20f

csn     sn    0  2f
csnb    snb   0  2f

* ----------------------------------------------------------------------------
* Bisection and resolve time
* ----------------------------------------------------------------------------
* Every step decides on the last point of its own transient and not on a
* measure, because a failed measure keeps the value of the step before.

.control
let low  = -0.1
let high = 0.1
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 2p 1.6n
  let last = length(v(sn)) - 1
  if v(sn)[last] < v(snb)[last]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"

alterparam vin = 0.1
reset
tran 2p 1.6n
let half = v(vdd)[0] / 2
meas tran resolve_time trig v(sae) val=$&half rise=1 targ v(xol.reset) val=$&half rise=1
let resolve = 1e12 * resolve_time
echo "resolve_ps = $&resolve"
.endc

.end

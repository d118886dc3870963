Westor wake current, VDDP settling and the first read after a wake
* ============================================================================
* wake.sp - supply current and VDDP through a power-down and wake
* ============================================================================

.include ../spice/westor.spice
.include harness.spice
.include wake_stimulus.spice

.param vdd=1.8

.control
save v(clk) v(pd) v(vsup) v(xdut.vddp) vidd#branch v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 100n 0 50p

* pin levels and edges
meas tran vdd_v find v(vsup) at=9n
let half = vdd_v / 2
let within = 0.95 * vdd_v
meas tran pd_rise when v(pd)=$&half rise=1 td=40n
meas tran pd_fall when v(pd)=$&half fall=1 td=70n
meas tran read_edge when v(clk)=$&half rise=1 td=89n
let read_end = read_edge + 9.5n

* entry and power-down
meas tran idd_entry max i(vidd) from=$&pd_rise to=$&pd_fall
meas tran vddp_min_pd min v(xdut.vddp) from=$&pd_rise to=$&pd_fall

* wake, up to the first read edge
meas tran idd_wake max i(vidd) from=$&pd_fall to=$&read_edge
meas tran vddp_ready when v(xdut.vddp)=$&within rise=1 td=$&pd_fall

* first read after the wake
meas tran vddp_min_read min v(xdut.vddp) from=$&read_edge to=$&read_end
let wake_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_read$bit find v(q$bit) at=$&read_end
  let wake_errors = wake_errors + (q_read{$bit} < half)
end

let idd_peak_wake_ma = idd_wake * 1e3
let idd_peak_entry_ma = idd_entry * 1e3
let vddp_min_pd_v = vddp_min_pd
let vddp_ready_ns = (vddp_ready - pd_fall) * 1e9
let vddp_min_read_v = vddp_min_read
let vddp_droop_read_pct = 100 * (vdd_v - vddp_min_read) / vdd_v
echo "idd_peak_wake_ma = $&idd_peak_wake_ma"
echo "idd_peak_entry_ma = $&idd_peak_entry_ma"
echo "vddp_min_pd_v = $&vddp_min_pd_v"
echo "vddp_ready_ns = $&vddp_ready_ns"
echo "vddp_min_read_v = $&vddp_min_read_v"
echo "vddp_droop_read_pct = $&vddp_droop_read_pct"
echo "wake_errors = $&wake_errors"

let vddp = v(xdut.vddp)
let idd = i(vidd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk) v(pd) vddp idd
.endc

.end

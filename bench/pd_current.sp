Westor supply current in power-down
* ============================================================================
* pd_current.sp - macro supply current with PD asserted
* ============================================================================
* Every word is written before PD rises at 220.2 ns. The current is averaged
* over the last 100 ns, once VDDP has been discharged, and never taken from an
* operating point.

.include ../spice/westor.spice
.include harness.spice

.param vdd=1.8

.include pd_current_stimulus.spice

.control
save vidd#branch v(xdut.vddp)
* Steps of up to 1 ns: the writes take no figure, and the current in
* power-down changes slowly. At tt the current is within 0.1% of that with
* 50 ps steps, for about a third of the CPU.
tran 50p 420n 0 1n
meas tran idd_avg avg i(vidd) from=320n to=420n
meas tran vddp_end_v find v(xdut.vddp) at=419n
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end

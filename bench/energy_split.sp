Westor FAST read energy split by block
* ============================================================================
* energy_split.sp - read energy of each periphery block
* ============================================================================
* The read at 60 ns raises every Q bit and the read at 70 ns lowers them.
* The part of the macro's supply energy that no VDDP block takes is printed
* as rest (header, power control, decoupling and cells).

.include ../build/energy/westor_split.spice
.include harness.spice
.include read_access_stimulus.spice

.param vdd=1.8
.param mode=1

.control
save v(vdd_m) vidd#branch v(xdut.vddp) v.xdut.vs_control_latches#branch v.xdut.vs_data_latches#branch v.xdut.vs_control#branch v.xdut.vs_sae_chain#branch v.xdut.vs_predecoders#branch v.xdut.vs_wordline_drivers#branch v.xdut.vs_precharge#branch v.xdut.vs_sense_amp#branch v.xdut.vs_output_latch#branch
save v(clk) v(xdut.rclk) v(xdut.rd_n) v(xdut.aclk) v(xdut.pa3_n) v(xdut.wl15) v(xdut.pch_n) v(xdut.iso) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.sn0) v(xdut.snb0) v(q0) v(xdut.vddp) v(xdut.wl0) v(xdut.wclk) v(xdut.g) v(xdut.gd) v(xdut.ld0) v(xdut.la3) v(d0) v(a3)
tran 10p 80n 0 20p

let total = v(vdd_m) * i(vidd)
let control_latches = v(xdut.vddp) * v.xdut.vs_control_latches#branch
let data_latches = v(xdut.vddp) * v.xdut.vs_data_latches#branch
let control = v(xdut.vddp) * v.xdut.vs_control#branch
let sae_chain = v(xdut.vddp) * v.xdut.vs_sae_chain#branch
let predecoders = v(xdut.vddp) * v.xdut.vs_predecoders#branch
let wordline_drivers = v(xdut.vddp) * v.xdut.vs_wordline_drivers#branch
let precharge = v(xdut.vddp) * v.xdut.vs_precharge#branch
let sense_amp = v(xdut.vddp) * v.xdut.vs_sense_amp#branch
let output_latch = v(xdut.vddp) * v.xdut.vs_output_latch#branch

* raising read
meas tran total_rise_j integ total from=60n to=70n
meas tran control_latches_rise_j integ control_latches from=60n to=70n
meas tran data_latches_rise_j integ data_latches from=60n to=70n
meas tran control_rise_j integ control from=60n to=70n
meas tran sae_chain_rise_j integ sae_chain from=60n to=70n
meas tran predecoders_rise_j integ predecoders from=60n to=70n
meas tran wordline_drivers_rise_j integ wordline_drivers from=60n to=70n
meas tran precharge_rise_j integ precharge from=60n to=70n
meas tran sense_amp_rise_j integ sense_amp from=60n to=70n
meas tran output_latch_rise_j integ output_latch from=60n to=70n

* lowering read
meas tran total_fall_j integ total from=70n to=79.99n
meas tran control_latches_fall_j integ control_latches from=70n to=79.99n
meas tran data_latches_fall_j integ data_latches from=70n to=79.99n
meas tran control_fall_j integ control from=70n to=79.99n
meas tran sae_chain_fall_j integ sae_chain from=70n to=79.99n
meas tran predecoders_fall_j integ predecoders from=70n to=79.99n
meas tran wordline_drivers_fall_j integ wordline_drivers from=70n to=79.99n
meas tran precharge_fall_j integ precharge from=70n to=79.99n
meas tran sense_amp_fall_j integ sense_amp from=70n to=79.99n
meas tran output_latch_fall_j integ output_latch from=70n to=79.99n

* picojoules, and the rest that no VDDP block takes
let total_rise_out = 1e12 * total_rise_j
echo "total_rise_pj = $&total_rise_out"
let control_latches_rise_out = 1e12 * control_latches_rise_j
echo "control_latches_rise_pj = $&control_latches_rise_out"
let data_latches_rise_out = 1e12 * data_latches_rise_j
echo "data_latches_rise_pj = $&data_latches_rise_out"
let control_rise_out = 1e12 * control_rise_j
echo "control_rise_pj = $&control_rise_out"
let sae_chain_rise_out = 1e12 * sae_chain_rise_j
echo "sae_chain_rise_pj = $&sae_chain_rise_out"
let predecoders_rise_out = 1e12 * predecoders_rise_j
echo "predecoders_rise_pj = $&predecoders_rise_out"
let wordline_drivers_rise_out = 1e12 * wordline_drivers_rise_j
echo "wordline_drivers_rise_pj = $&wordline_drivers_rise_out"
let precharge_rise_out = 1e12 * precharge_rise_j
echo "precharge_rise_pj = $&precharge_rise_out"
let sense_amp_rise_out = 1e12 * sense_amp_rise_j
echo "sense_amp_rise_pj = $&sense_amp_rise_out"
let output_latch_rise_out = 1e12 * output_latch_rise_j
echo "output_latch_rise_pj = $&output_latch_rise_out"
let rest_rise_out = total_rise_out - (control_latches_rise_out + data_latches_rise_out + control_rise_out + sae_chain_rise_out + predecoders_rise_out + wordline_drivers_rise_out + precharge_rise_out + sense_amp_rise_out + output_latch_rise_out)
echo "rest_rise_pj = $&rest_rise_out"
let total_fall_out = 1e12 * total_fall_j
echo "total_fall_pj = $&total_fall_out"
let control_latches_fall_out = 1e12 * control_latches_fall_j
echo "control_latches_fall_pj = $&control_latches_fall_out"
let data_latches_fall_out = 1e12 * data_latches_fall_j
echo "data_latches_fall_pj = $&data_latches_fall_out"
let control_fall_out = 1e12 * control_fall_j
echo "control_fall_pj = $&control_fall_out"
let sae_chain_fall_out = 1e12 * sae_chain_fall_j
echo "sae_chain_fall_pj = $&sae_chain_fall_out"
let predecoders_fall_out = 1e12 * predecoders_fall_j
echo "predecoders_fall_pj = $&predecoders_fall_out"
let wordline_drivers_fall_out = 1e12 * wordline_drivers_fall_j
echo "wordline_drivers_fall_pj = $&wordline_drivers_fall_out"
let precharge_fall_out = 1e12 * precharge_fall_j
echo "precharge_fall_pj = $&precharge_fall_out"
let sense_amp_fall_out = 1e12 * sense_amp_fall_j
echo "sense_amp_fall_pj = $&sense_amp_fall_out"
let output_latch_fall_out = 1e12 * output_latch_fall_j
echo "output_latch_fall_pj = $&output_latch_fall_out"
let rest_fall_out = total_fall_out - (control_latches_fall_out + data_latches_fall_out + control_fall_out + sae_chain_fall_out + predecoders_fall_out + wordline_drivers_fall_out + precharge_fall_out + sense_amp_fall_out + output_latch_fall_out)
echo "rest_fall_pj = $&rest_fall_out"

* timing nets of both reads, for inspection
set wr_singlescale
set wr_vecnames
wrdata energy_split.txt v(clk) v(xdut.rclk) v(xdut.rd_n) v(xdut.aclk) v(xdut.pa3_n) v(xdut.wl15) v(xdut.pch_n) v(xdut.iso) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.sn0) v(xdut.snb0) v(q0) v(xdut.vddp) v(xdut.wl0) v(xdut.wclk) v(xdut.g) v(xdut.gd) v(xdut.ld0) v(xdut.la3) v(d0) v(a3)
.endc

.end

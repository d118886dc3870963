================================
Reset glitch at the first wake
================================

1 Failure
=========

In the CI run on commit ebd364b, the first wake at sf_cold (1.62 V, -40 C)
released QRST for a moment. PD fell at about 3.2 ns, 1.2 ns after VDD had
reached its level, and QRST fell 0.75 ns later (0.79 ns in the model
bench's periphery run), rose again 0.33 to 0.46 ns after that, and fell for
good 6.1 to 6.3 ns after PD. The clamps are formed from pd_w in the same
way, so by the schematic they lift with it, although their gate was not
saved in these runs. The same testbench's second wake, after a power-down of
7 ns, released QRST once, 6.25 ns after PD. No other corner glitched, and
no read or write of any testbench failed. The figures were read from the
waveforms of the setup and model runs of that CI run.

The model bench takes its wake time T_WAKE from the first crossing of QRST
after the first wake, so at sf_cold it took the glitch (0.78 ns) in place of
the release (6.25 ns), and the model accepts accesses too early there.

2 Cause
=======

QRST is the OR of the buffered PD (pdi) and the end of the wake delay
(pd_w), which is pdi through eight long-channel inverters (L = 1 um) on VDD.
The chain starts from power-on with its nodes where VDD left them, and at
sf_cold its eight stages take several nanoseconds to carry PD's high to
pd_w. When PD falls before that, pdi and pd_w are both low for a moment, so
QRST and the clamps release, and then the late high reaches pd_w and sets
them again. Every testbench releases PD about 1 ns after VDD has reached
its level, which is shorter than the chain's settling time at that corner.

3 Fix
=====

The datasheet requires PD to stay high for at least 10 ns after VDD has
reached its level at power-on, and every testbench that releases PD soon
after power-on now does so at 12 ns, 10 ns after the end of the VDD ramp
(bench/stimulus.py, POWER_ON). The setup testbench counts the falls of QRST
in each of its two wakes, the first after power-on included, and the row
reset_single_release asks for exactly one at every corner. With the rule,
`signoff sim signoff/westor.toml setup --corner sf_cold` counted one fall
in each wake, and the model bench at sf_cold took a wake time of 6.29 ns.

A delay chain whose stages are set by pdi directly, so that PD's rise
reaches pd_w in one gate delay and only the release is slow, would remove
the rule. It changes the wake delay, which would then have to be sized
again against VDDP being within 5% of VDD at the release, and it is not
built.

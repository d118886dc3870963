==========================================
Read pulse swallowed by a testbench buffer
==========================================

1 Failure
=========

The first mismatch run of the column testbench, 30 samples at ss_cold with a
0.12 ns word-line pulse at the source, gave no figure in sample 24. The
measure of the word-line pulse found no crossing, and the first read showed
a bitline split of 0.25 mV and a sense-node split of 0.01 mV.

2 Cause and fix
===============

The sky130_fd_sc_hd__buf_2 on WL0 swallowed the read pulse. Its first stage
is small, and at ss_cold and -40 C the mismatch of that sample left it too
slow to follow a 0.12 ns pulse with 100 ps edges, so the word line peaked at
0.44 V and the cell was never opened. A rerun of the sample gave a 77 ps
pulse at the port for a 0.13 ns source pulse and 158 ps for 0.15 ns. The
source pulse was set to 0.15 ns, after which all 60 samples at ss_cold and
sf_cold passed. The pulse at the port is now wider than the macro's FAST
pulse, and the column mismatch datasheet says so.

A write is now judged failed unless the read after it shows the written value
on the bitlines by at least 20 mV. With a sign test alone, the unopened cell
of this sample had counted as written.

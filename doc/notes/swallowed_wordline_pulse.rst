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

3 Recurrence on the extracted slice
===================================

The column run under mismatch on the extracted slice (commit 2355ae7)
failed in the same sample, ss_cold sample 24, with the 0.15 ns source pulse:
one read error and two write errors, and a bitline split of 0.57 mV in the
first read. A rerun of that sample's deck under the sign-off start-up file
showed WL0 peaking at 0.79 V, under the half level of 0.81 V, while its
source reached 1.62 V. The same buffer draw that passed 158 ps into the
schematic column's word line leaves a runt on the extracted one, whose word
line carries its drawn wire.

The testbench was not changed. The macro drives each word line from its own
NOR driver, not from a kit buffer, and its FAST pulse at ss_cold and -40 C is
0.33 ns wide at the half level and peaks at 1.25 V (read_access at ss_cold
with the word lines saved, extracted column). A wider source pulse would
hide the fault of the buffer, not mend the column, and the macro's pulse path
has not been run under mismatch at all. Both stay open on signoff/pending.

4 Testbench drive
=================

The reduced macro was then run under mismatch (Westor Word-Line Pulse Under
Mismatch). Its narrowest FAST pulse at ss_cold was 268 ps at the half level
with a 1.11 V peak, and no sample swallowed the pulse. The column testbench
now decodes its word lines as the macro does, through a buf_2 on each PA_N
and PB_N and the devices of the macro's NOR driver, with the rest of the row
(15 cells and the wire) on the two word lines that are read. PA_N is held low
0.47 ns at the source, which gives about the macro's narrowest pulse at WL0.
No pulse was swallowed in the run that followed (run again on commit
44fc73b with the same figures), but 6 of
30 samples at ss_cold split under the limit (Narrow FAST split at the slow
corner).

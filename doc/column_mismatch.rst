=============================
Westor Column Under Mismatch
=============================

1 Testbench
===========

The column testbench simulates one column of the array alone: the slice
extracted from its drawn layout, with its wiring capacitance. Every control (the 16 word lines, PCH_N,
WCLK, D, DB, ISO, SAE and QRST) is driven from a PWL source with 100 ps
edges through sky130_fd_sc_hd__buf_2, VDD and VDDP are fed through 0.5 ohm
each, and Q is loaded with the input of sky130_fd_sc_hd__inv_2 and 20 fF.
VDD ramps from 0 while QRST clears the output latch.

One write with all 16 word lines high sets every cell to 0. The farthest cell
(WL0) is then written with a 1, read, written with a 0 and read, and the
nearest cell (WL15) follows in the same way, so every write flips its cell and
every read moves Q. The read timing follows the FAST timing at ss_cold, with
the word-line pulse widened as section 4 explains.

The testbench prints the following figures.

+------------------+------+----------------------------------------------------+
| Figure           | Unit | Meaning                                            |
+==================+======+====================================================+
| read_errors      | bits | Reads whose Q was wrong as SAE fell, or was lost   |
|                  |      | before the next read                               |
+------------------+------+----------------------------------------------------+
| write_errors     | bits | Writes after which the next read did not show the  |
|                  |      | written value on the bitlines by at least 20 mV    |
+------------------+------+----------------------------------------------------+
| errors           | bits | Sum of the two                                     |
+------------------+------+----------------------------------------------------+
| split_mv         | mV   | Smallest sense-node split at SAE 25% over the four |
|                  |      | reads, negative when of the wrong sign             |
+------------------+------+----------------------------------------------------+
| bitline_split_mv | mV   | Smallest bitline split as ISO closes, same sign    |
+------------------+------+----------------------------------------------------+
| wl_pulse_ps      | ps   | Word-line pulse at the WL0 port in the first read  |
+------------------+------+----------------------------------------------------+

2 Conditions
============

The mismatch run is ``make column-mismatch``, which runs the column testbench
with 30 fixed-seed mismatch samples at ss_cold (1.62 V, -40 C) and at sf_cold
(1.62 V, -40 C) and writes its figures under build/column_mismatch. Every
figure here comes from one run on commit 2355ae7 with a clean working tree,
on the column slice extracted from build/layout/column.gds (capacitance
only). The kit buffers carry mismatch as well, so the word-line pulse at the
column varies from sample to sample. The run took 4.3 minutes with two
simulations at once, and 8.2 CPU-minutes.

The offset limit comes from one run of the sa_offset testbench at tt with 30
samples, which gave a sigma of 11.78 mV on the sense amplifier with its pair
of 1.4 um over two fingers. Six sigmas are 70.7 mV, the limit of the split
row of bench/column_mismatch.toml. The sigma was not measured at the slow
corners.

3 Results
=========

Every sample of sf_cold, and 29 of the 30 samples of ss_cold, read every bit
correctly and flipped every written cell. ss_cold sample 24 failed, as
section 4 explains, so the rows of the run end "not measured" and the run
exits with an error. The figures over the samples that passed are given
below.

+---------+---------+-------------+--------------+-----------------+------------+-------------+
| Corner  | Samples | read_errors | write_errors | Smallest split  | Mean split | Split sigma |
+=========+=========+=============+==============+=================+============+=============+
| ss_cold | 29      | 0           | 0            | 419.3 mV        | 467.0 mV   | 17.6 mV     |
|         |         |             |              | (sample 18)     |            |             |
+---------+---------+-------------+--------------+-----------------+------------+-------------+
| sf_cold | 30      | 0           | 0            | 466.0 mV        | 492.7 mV   | 13.4 mV     |
|         |         |             |              | (sample 13)     |            |             |
+---------+---------+-------------+--------------+-----------------+------------+-------------+

The smallest split, 419.3 mV, is 5.9 times the six-sigma offset of 70.7 mV.
In the sample that gave it, the word-line buffer's own mismatch shortened the
pulse at the port to 176 ps, the shortest of the samples that passed, so part
of the spread of the split comes from the testbench buffer and not from the
column. The smallest bitline split as ISO closed was 464 mV at ss_cold.

4 Failure
=========

In ss_cold sample 24 the sky130_fd_sc_hd__buf_2 on WL0 turned the 0.15 ns
source pulse into a runt that peaked at 0.79 V, under the half level, in both
reads of the farthest cell. The cell was never opened, the bitlines split by
0.57 mV, and the testbench counted one read error and two write errors, as
it judges each write on the read after it. A rerun of the sample's deck
under the sign-off start-up file gave the same figures and the word-line
peak. The same sample passed on the schematic column with 158 ps at the
port, so the drawn word-line wire is what brings the buffer under its limit.

The sample stays in the run, and signoff/pending lists it. The testbench's
word-line drive is a kit buffer, while the macro drives each word line from
its own NOR driver with a FAST pulse that is 0.33 ns wide at the half level
and peaks at 1.25 V at ss_cold and -40 C. The macro's pulse path has not been
run under mismatch. The design note Read Pulse Swallowed by a Testbench
Buffer gives the history of this failure.

5 Earlier runs
==============

The first mismatch run used a word-line pulse of 0.12 ns at the source, the
FAST pulse at ss_cold, and lost ss_cold sample 24 the same way (the word
line peaked at 0.44 V). The source pulse was widened to 0.15 ns. A second
run, on the schematic column with a sense pair of 1.0 um (offset sigma
15.55 mV, over the limit of the specification), passed all 60 samples with
a smallest split of 398.6 mV.

=============================
Westor Column Under Mismatch
=============================

1 Testbench
===========

The column testbench simulates one column of the array alone: the slice
extracted from its drawn layout, with its wiring capacitance. PCH_N, WCLK, D,
DB, ISO, SAE and QRST are driven from PWL sources with 100 ps edges through
sky130_fd_sc_hd__buf_2. The word lines are decoded as in the macro. Four
PA_N and four PB_N lines are driven through sky130_fd_sc_hd__buf_2, and each
word line comes from the macro's own NOR word-line driver, so every PA_N
carries four driver inputs. WL0 and WL15, the two word lines that are read,
also carry the rest of their row: 15 more cells and 15.3 fF for 15 shares of
the drawn word-line wire and the run from the driver. VDD and VDDP are fed
through 0.5 ohm each, and Q is loaded with the input of
sky130_fd_sc_hd__inv_2 and 20 fF. VDD ramps from 0 while QRST clears the
output latch.

One write with all 16 word lines high sets every cell to 0. The farthest cell
(WL0) is then written with a 1, read, written with a 0 and read, and the
nearest cell (WL15) follows in the same way, so every write flips its cell and
every read moves Q. The read timing follows the FAST timing at ss_cold. PA_N
stays low for 0.47 ns at the source, which gives WL0 a pulse of about 268 ps
at the half level with a peak near 1.11 V at ss_cold, the narrowest FAST pulse
of the macro in 30 mismatch samples (Westor Word-Line Pulse Under Mismatch).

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
| wl_peak_v        | V    | Peak of WL0 in the first read                      |
+------------------+------+----------------------------------------------------+

2 Conditions
============

The mismatch run is ``make column-mismatch``, which runs the column testbench
with 30 fixed-seed mismatch samples at ss_cold (1.62 V, -40 C) and at sf_cold
(1.62 V, -40 C) and writes its figures under build/column_mismatch. Every
figure here comes from one run on commit COMMIT with a clean working tree, on
the column slice extracted from build/layout/column.gds (capacitance only).
The kit buffers and the NOR drivers carry mismatch as well, so the word-line
pulse at the column varies from sample to sample. The run took CPUWALL.

The split is judged against six sigmas of the sense amplifier's offset. The
last sign-off run gave a sigma of 13.18 mV (sa_offset at tt, 30 samples,
schematic), so the split row of bench/column_mismatch.toml asks for 79.1 mV.
The sigma was not measured at the slow corners.

3 Results
=========

Every sample wrote every cell. Every sample of sf_cold read every bit
correctly, while 8 of the 30 samples of ss_cold failed a row, as section 4
explains. The figures over all 30 samples of each corner are given below.

+---------+-------------+--------------+-----------------+------------+-------------+-----------------+
| Corner  | Samples     | Samples with | Smallest split  | Mean split | Split sigma | WL0 pulse,      |
|         | with a read | a split      |                 |            |             | narrowest and   |
|         | error       | under 79.1 mV|                 |            |             | lowest peak     |
+=========+=============+==============+=================+============+=============+=================+
| ss_cold | 5           | 4            | 39.6 mV         | 122.3 mV   | 43.7 mV     | 231 ps, 1.065 V |
|         |             |              | (sample 16)     |            |             |                 |
+---------+-------------+--------------+-----------------+------------+-------------+-----------------+
| sf_cold | 0           | 0            | 184.3 mV        | 316.9 mV   | 59.1 mV     | 212 ps, 1.042 V |
|         |             |              | (sample 13)     |            |             |                 |
+---------+-------------+--------------+-----------------+------------+-------------+-----------------+

The smallest bitline split as ISO closed was 37.8 mV at ss_cold and
198.0 mV at sf_cold. The split here is smaller than in the macro's own read,
because the pulse is that of the macro's narrowest sample and the testbench
adds the spread of its own drivers and cells to it.

4 Failures
==========

The ss_cold samples that failed a row are listed below. Each split is that of
the read named, signed so that the stored value is positive.

+--------+-----------------------+------------+------------+-------------------+
| Sample | Read                  | Split      | Q          | WL0 pulse and     |
|        |                       |            |            | peak              |
+========+=======================+============+============+===================+
| 6      | 4, a 0 on WL15        | 80.9 mV    | wrong      | 243 ps, 1.070 V   |
+--------+-----------------------+------------+------------+-------------------+
| 8      | 2, a 0 on WL0         | 89.1 mV    | wrong      | 245 ps, 1.090 V   |
+--------+-----------------------+------------+------------+-------------------+
| 10     | 4, a 0 on WL15        | 40.1 mV    | wrong      | 270 ps, 1.132 V   |
+--------+-----------------------+------------+------------+-------------------+
| 12     | 2, a 0 on WL0         | 64.6 mV    | right      | 253 ps, 1.105 V   |
+--------+-----------------------+------------+------------+-------------------+
| 13     | 4, a 0 on WL15        | 86.4 mV    | wrong      | 236 ps, 1.088 V   |
+--------+-----------------------+------------+------------+-------------------+
| 16     | 3, a 1 on WL15        | 39.6 mV    | right      | 296 ps, 1.164 V   |
+--------+-----------------------+------------+------------+-------------------+
| 19     | 2, a 0 on WL0         | 85.8 mV    | wrong      | 253 ps, 1.107 V   |
+--------+-----------------------+------------+------------+-------------------+
| 28     | 1, a 1 on WL0         | 73.2 mV    | right      | 251 ps, 1.110 V   |
+--------+-----------------------+------------+------------+-------------------+

Two faults show. The split spreads from sample to sample far more than the
offset does (43.7 mV sigma at ss_cold), because the word line peaks near
1.1 V and the cell's current at that gate drive follows its own mismatch
closely. The same spread shows in the macro's own read (Westor Word-Line
Pulse Under Mismatch, section 4). In this run four samples fell under the
limit of 79.1 mV.

Every wrong read is the read of a 0 that follows the read of a 1, and four
of them had splits of 80.9 to 89.1 mV, over six sigmas of the offset at tt.
Reads of a 1 came out right with splits of 39.6 and 73.2 mV. The latch
therefore leans towards a 1 at ss_cold. The extraction gives SN 3.69 fF of
wire against 3.30 fF on SNB, and both dummies of the sense pair hang on SN
(the design note Sense-Pair Dummies Left in LVS). A rerun of sample 6's deck
under the sign-off start-up file with 1 fF added on SNB read its 0 correctly
with a split of 71.8 mV, while 0.4 fF was not enough. This points at the
imbalance of the sense nodes, but it was not run further and the offset was
not measured at ss_cold. The design note Sense Nodes Unbalanced at the Slow
Corner holds the failure, and signoff/pending lists the run with its figures.

5 Earlier runs
==============

The runs below drove each word line straight from sky130_fd_sc_hd__buf_2,
with one column's cells and wire as its load.

The first mismatch run used a word-line pulse of 0.12 ns at the source, the
FAST pulse at ss_cold, and lost ss_cold sample 24 (the word line peaked at
0.44 V). The source pulse was widened to 0.15 ns. A second run, on the
schematic column with a sense pair of 1.0 um (offset sigma 15.55 mV, over the
limit of the specification), passed all 60 samples with a smallest split of
398.6 mV.

A third run, on commit 2355ae7 on the extracted slice with the 0.15 ns
source pulse, took 8.2 CPU-minutes. Every sample of sf_cold and 29 of
ss_cold passed, with a smallest split of 419.3 mV at ss_cold (sample 18,
mean 467.0 mV, sigma 17.6 mV) and 466.0 mV at sf_cold (sample 13, mean
492.7 mV, sigma 13.4 mV), against the earlier limit of 70.7 mV from an
offset sigma of 11.78 mV. In ss_cold sample 24 the buffer on WL0 turned the
source pulse into a runt that peaked at 0.79 V, under the half level, in
both reads of the farthest cell. The cell was never opened, the bitlines
split by 0.57 mV, and the testbench counted one read error and two write
errors. A rerun of the sample's deck under the sign-off start-up file gave
the same figures. The same sample passed on the schematic column with 158 ps
at the port, so the drawn word-line wire brought the buffer under its limit.
The design note Read Pulse Swallowed by a Testbench Buffer gives the history.

That drive did not represent the macro. A buffer driving one column's word
line gave a sharp pulse about 0.2 ns wide at the half level, while the
macro's NOR driver carries 16 cells and gives a slower pulse that peaks near
1.22 V at ss_cold, so the splits of those runs sat far above the macro's. The
testbench now drives its word lines as section 1 describes.

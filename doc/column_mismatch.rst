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
word line comes from the devices of the macro's NOR word-line driver, so
every PA_N carries four driver inputs. WL0 and WL15, the two word lines that
are read, also carry the rest of their row: 15 more cells and 15.3 fF for
15 shares of the drawn word-line wire and the run from the driver. The
driver and the cells are repeated device for device in the testbench,
because the sign-off of the slice holds every project cell that its bench
instantiates to a layout of its own. VDD and VDDP are fed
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

The mismatch run of the second revision ran the column testbench through
``signoff sim bench/column_mismatch.toml column`` with 30 fixed-seed
mismatch samples at ss_cold (1.62 V, -40 C) and at sf_cold (1.62 V, -40 C).
Every figure of sections 2 to 4 comes from one run on commit 44fc73b with a
clean working tree, on the column slice extracted from
build/layout/column.gds (capacitance only). The kit buffers and the NOR
drivers carry mismatch as well, so the word-line pulse at the column varies
from sample to sample. The run took 6.2 minutes with two simulations at
once, and 12.3 CPU-minutes.

The split is judged against six sigmas of the sense amplifier's offset. The
last sign-off run gave a sigma of 13.18 mV (sa_offset at tt, 30 samples,
schematic), so the split row of bench/column_mismatch.toml asks for 79.1 mV.
The sigma was not measured at the slow corners.

3 Results
=========

Every sample wrote every cell. Every sample of sf_cold read every bit
correctly, while 6 of the 30 samples of ss_cold failed a row, as section 4
explains. The figures over all 30 samples of each corner are given below.

+---------+-------------+--------------+-----------------+------------+-------------+-----------------+
| Corner  | Samples     | Samples with | Smallest split  | Mean split | Split sigma | WL0 pulse,      |
|         | with a read | a split      |                 |            |             | narrowest and   |
|         | error       | under 79.1 mV|                 |            |             | lowest peak     |
+=========+=============+==============+=================+============+=============+=================+
| ss_cold | 4           | 6            | 50.3 mV         | 131.3 mV   | 55.5 mV     | 231 ps, 1.073 V |
|         |             |              | (sample 6)      |            |             |                 |
+---------+-------------+--------------+-----------------+------------+-------------+-----------------+
| sf_cold | 0           | 0            | 231.5 mV        | 327.9 mV   | 53.5 mV     | 208 ps, 1.045 V |
|         |             |              | (sample 17)     |            |             |                 |
+---------+-------------+--------------+-----------------+------------+-------------+-----------------+

The smallest bitline split as ISO closed was 48.9 mV at ss_cold and
238.7 mV at sf_cold. The split here is smaller than in the macro's own read,
because the pulse is that of the macro's narrowest sample and the testbench
adds the spread of its own drivers and cells to it.

4 Failures
==========

The ss_cold samples that failed a row are listed below. Each split is the
smallest of the sample's four reads, signed so that the stored value is
positive.

+--------+-----------------------+------------+------------+-------------------+
| Sample | Read                  | Split      | Q          | WL0 pulse and     |
|        |                       |            |            | peak              |
+========+=======================+============+============+===================+
| 1      | 4, a 0 on WL15        | 72.8 mV    | wrong      | 264 ps, 1.123 V   |
+--------+-----------------------+------------+------------+-------------------+
| 6      | 1, a 1 on WL0         | 50.3 mV    | right      | 245 ps, 1.078 V   |
+--------+-----------------------+------------+------------+-------------------+
| 8      | 2, a 0 on WL0         | 74.2 mV    | wrong      | 254 ps, 1.097 V   |
+--------+-----------------------+------------+------------+-------------------+
| 14     | 3, a 1 on WL15        | 55.3 mV    | right      | 284 ps, 1.153 V   |
+--------+-----------------------+------------+------------+-------------------+
| 17     | 3, a 1 on WL15        | 58.6 mV    | right      | 290 ps, 1.164 V   |
|        | 4, a 0 on WL15        | 68.1 mV    | wrong      |                   |
+--------+-----------------------+------------+------------+-------------------+
| 20     | 4, a 0 on WL15        | 78.3 mV    | wrong      | 261 ps, 1.132 V   |
+--------+-----------------------+------------+------------+-------------------+

Every wrong read had a split under the limit of 79.1 mV, so the sense
amplifier failed only where the split had already failed. The split spreads
from sample to sample far more than the offset does (55.5 mV sigma at
ss_cold), because the word line peaks near 1.1 V and the cell's current at
that gate drive follows its own mismatch closely. The same spread shows in
the macro's own read (Westor Word-Line Pulse Under Mismatch, section 4), and
the design note Narrow FAST Split at the Slow Corner holds the failure.

Every wrong read was also the read of a 0 after the read of a 1, while reads
of a 1 came out right with splits down to 50.3 mV. The dummies of the sense
pair, tied with every terminal on SN to pass LVS, loaded SN alone and leaned
the latch toward reading a 1 by some 80 mV. They are now held off on VSS,
and the cause and the runs that show it are in the design note Reads of 0
Taken as 1.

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

6 The full-height window
========================

The third revision raised the FAST word line to full height (the design
of commit 2d004a9), and the testbench now takes the macro's FAST window
3.1 sigmas narrow at ss_cold from its own mismatch run (Westor Word-Line
Pulse Under Mismatch, section 4): PA_N is driven through
sky130_fd_sc_hd__buf_16 into the 20/4 um NOR copies, low for 0.45 ns at the
source, with iso_delay 0.43 ns and sae_delay 0.51 ns. Without mismatch this
gives WL0 a pulse of 416 ps at half VDDP with a 10-90% rise of 105 ps at
ss_cold.

The CI guard of the column, ``signoff sim bench/column_mismatch.toml column
--corner ss_cold --samples 30 -j 3``, ran on the design and testbench of the
commit that adds this text, on the slice extracted from the layout of commit
2c133f5 and later. Every one of the 30 samples wrote and read every cell
correctly (errors 0). The sense-node split was 583.5 mV on average with a
sigma of 14.0 mV and 552.4 mV at the least (sample 1, a read of 0); reads of
a 1 gave 636.0 mV with a sigma of 16.2 mV and 596.6 mV at the least
(sample 10). The WL0 pulse spread from 411 to 423 ps and every peak was
1.74 V. The smallest bitline split as ISO closed was 1142.8 mV. The run took
about 5.5 minutes of wall time with three samples at once.
``signoff run signoff/column.toml -j 3`` on the same state passed DRC, LVS,
its fault and its bench at tt, ss_cold and ff_hot, with splits of 879,
591 and 1205 mV.

7 Yield rule
============

The yield rule of Westor Architecture, section 5, was run by ``make
yield-rule`` on commit f9e42f2, which holds the column window of section 6
and the SNB dummy strip of commit 40e0c2f (Systematic offset from the
held-off dummies). At each of ss_cold, sf_cold and fs_cold it runs the
column testbench with 30 fixed-seed mismatch samples and the sense
amplifier offset bench (sa_offset) with 30, and then shortens the nominal
slice's window, from 0.70 to 0.15 ns of PA_N low time and then in ten steps
across the last failing and first passing window, to find the smallest
split that reads correctly. For reads of 0 and of 1 apart, the margin is
the mean split minus 6.0 times the root sum of squares of the split's sigma
and the offset sigma, minus that floor. The run took 39 minutes of wall
time on two cores. Its table is given below.

+---------+------+--------+------------+------------+-------------+---------+---------+
| Corner  | Read | Read   | Mean split | Split      | Offset      | Floor   | Margin  |
|         |      | errors | (mV)       | sigma (mV) | sigma (mV)  | (mV)    | (mV)    |
+=========+======+========+============+============+=============+=========+=========+
| ss_cold | 1    | 0      | 627.4      | 15.6       | 13.03       | 19.3    | 485.9   |
+---------+------+--------+------------+------------+-------------+---------+---------+
| ss_cold | 0    | 0      | 578.1      | 13.6       | 13.03       | 0.0     | 465.2   |
+---------+------+--------+------------+------------+-------------+---------+---------+
| sf_cold | 1    | 0      | 603.4      | 16.2       | 13.01       | 19.7    | 458.9   |
+---------+------+--------+------------+------------+-------------+---------+---------+
| sf_cold | 0    | 0      | 553.3      | 11.9       | 13.01       | 13.6    | 434.0   |
+---------+------+--------+------------+------------+-------------+---------+---------+
| fs_cold | 1    | 0      | 797.1      | 10.0       | 13.05       | 18.9    | 679.5   |
+---------+------+--------+------------+------------+-------------+---------+---------+
| fs_cold | 0    | 0      | 759.8      | 11.7       | 13.05       | 9.8     | 645.0   |
+---------+------+--------+------------+------------+-------------+---------+---------+

Every one of the 90 samples wrote and read every cell correctly, and every
margin is positive, so the rule holds at all three corners. The split comes
from the extracted slice and the offset from the sense amplifier's
schematic.

The same rule on commit d27d201, before the SNB dummy strip, also held
(13.7 minutes on four cores, 49.0 CPU-minutes). Its floors for reads of 0
were 151.8, 214.2 and 201.1 mV, because the slice then leaned toward 1 by
about 12 mV (Reads of 0 Taken as 1, section 3), and its smallest margin was
236.4 mV at sf_cold.

The floors are upper bounds. With the full-height driver the split of the
nominal slice jumps within a few picoseconds of window from a runt word
line to a full one, so the smallest split that reads correctly is taken as
the first correct one above the last failure. Reads of 1 never failed, even
with no word line at all, and their floor is the split of that runt read.
With a window too short to open the cell the sense nodes still part toward
1 (by 19.3 mV at ss_cold on commit 40e0c2f), which has not been traced.

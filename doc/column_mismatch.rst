=============================
Westor Column Under Mismatch
=============================

1 Testbench
===========

The column testbench simulates one column of the array alone, with its
estimated wire loads beside it. Every control (the 16 word lines, PCH_N,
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
figure here comes from that run on the schematic netlists: xschem leaf cells
under the hand-written column SPICE, with the estimated wire loads. No
extracted layout was simulated. The kit buffers carry mismatch as well, so
the word-line pulse at the column varies from sample to sample.

The offset limit comes from one run of the sa_offset testbench at tt with 30
samples, which gave a sigma of 15.55 mV on the sense amplifier as simulated
here. That sigma is above the 15 mV limit of the sense amplifier's own row.
Six sigmas are 93.3 mV. The sigma was not measured at the slow corners.

3 Results
=========

Every sample of both corners read every bit correctly and flipped every
written cell. The figures over the 30 samples of each corner are given below.

+---------+-------------+--------------+-----------------+---------------+--------------+
| Corner  | read_errors | write_errors | Smallest split  | Mean split    | Split sigma  |
+=========+=============+==============+=================+===============+==============+
| ss_cold | 0           | 0            | 398.6 mV        | 508.1 mV      | 33.3 mV      |
|         |             |              | (sample 24)     |               |              |
+---------+-------------+--------------+-----------------+---------------+--------------+
| sf_cold | 0           | 0            | 521.1 mV        | 549.9 mV      | 15.9 mV      |
|         |             |              | (sample 2)      |               |              |
+---------+-------------+--------------+-----------------+---------------+--------------+

The smallest split, 398.6 mV, is 4.3 times the six-sigma offset of 93.3 mV.
In the sample that gave it, the word-line buffer's own mismatch shortened the
pulse at the port to 158 ps, against 215 ps in the nominal run at ss_cold, so
part of the spread of the split comes from the testbench buffer and not from
the column. The 60 runs took about 5.7 CPU-minutes, 5.7 s each.

4 Limitations
=============

The first mismatch run used a word-line pulse of 0.12 ns at the source, the
FAST pulse at ss_cold. In ss_cold sample 24 the buffer on WL0 swallowed the
read pulse (the word line peaked at 0.44 V), so the farthest cell was never
read and the sample gave no figure. The source pulse is now 0.15 ns. At the
WL port it is 0.21 ns at ss_cold and 0.22 ns at sf_cold in the nominal runs,
wider than the 0.12 ns that the macro's FAST tap is meant to give, so these
splits stand above those of a FAST read in the macro.

5 Changes since this run
========================

The run above used the schematic column with a sense pair of 1.0 um, whose
offset sigma of 15.55 mV is over the limit of the specification. The pair is
now 1.4 um over two fingers, with an offset sigma of 11.78 mV (signoff sim of
sa_offset at tt, 30 samples), so six sigmas are 70.7 mV, and the split row of
bench/column_mismatch.toml holds that figure. The configuration now runs the
extracted slice as drawn after its output latch was compacted. The run has
not been made again on that netlist, and signoff/pending lists it.

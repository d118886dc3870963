=======================
Westor Range Crossings
=======================

1 Design and Run
================

Westor is a 256-bit SRAM macro (16 words of 16 bits in 6T cells) that runs
from 1.62 to 1.98 V over -40 to 125 C. The sign-off corners pair each process
with one supply and one temperature end. This document gives the shortest
testbench of each block at the crossings of those ranges that the corners
leave out.

Every figure comes from one run of ``make crossings``, whose figures and logs
are written under build/crossings. The run was made on commit 43de77d of
2026-12-24, with a working tree that held uncommitted changes. Among them,
the macro netlist had dropped the column's estimated wire loads, and the
models configuration listed the drawn column with its layout. The run took
27 minutes with at most three simulations at once, and 80 CPU-minutes.

The netlist behind each testbench is given below. Only the column is drawn,
so every other block is simulated from its schematic.

+--------------+-----------------------------------+------------------------------------------+
| Testbench    | Blocks                            | Netlist                                  |
+==============+===================================+==========================================+
| snm          | bitcell                           | schematic                                |
+--------------+-----------------------------------+------------------------------------------+
| sa_offset    | sense_amp                         | schematic                                |
+--------------+-----------------------------------+------------------------------------------+
| column       | precharge, write_driver,          | extracted column slice, alone            |
|              | sense_amp, output_latch           |                                          |
+--------------+-----------------------------------+------------------------------------------+
| read_access  | input_latch, predecoders,         | macro, extracted column slice in all 16  |
|              | wordline_driver, sae_chain,       | columns, every other leaf schematic      |
|              | control                           |                                          |
+--------------+-----------------------------------+------------------------------------------+
| wake         | header, power_control             | macro, extracted column slice in all 16  |
|              |                                   | columns, every other leaf schematic      |
+--------------+-----------------------------------+------------------------------------------+

Mismatch is off and the seed is fixed, so the sense amplifier offset is the
systematic offset of one sample. It must be read with care against the 15 mV
sigma of the specification. The read_access testbench runs in FAST mode.

2 Crossing Points
=================

The crossing points are listed below. The specification's own corners pair
ss, sf and fs with high resistors and capacitors, and ff with low ones. The
last two points reverse that pairing.

+----------------+---------+---------+----------+------+------+
| Point          | Process | VDD (V) | Temp (C) | res  | cap  |
+================+=========+=========+==========+======+======+
| ss_cold_1v62   | ss      | 1.62    | -40      | high | high |
+----------------+---------+---------+----------+------+------+
| ss_cold_1v98   | ss      | 1.98    | -40      | high | high |
+----------------+---------+---------+----------+------+------+
| ff_hot_1v62    | ff      | 1.62    | 125      | low  | low  |
+----------------+---------+---------+----------+------+------+
| sf_cold_1v62   | sf      | 1.62    | -40      | high | high |
+----------------+---------+---------+----------+------+------+
| sf_cold_1v98   | sf      | 1.98    | -40      | high | high |
+----------------+---------+---------+----------+------+------+
| sf_hot_1v62    | sf      | 1.62    | 125      | high | high |
+----------------+---------+---------+----------+------+------+
| sf_hot_1v98    | sf      | 1.98    | 125      | high | high |
+----------------+---------+---------+----------+------+------+
| fs_cold_1v62   | fs      | 1.62    | -40      | high | high |
+----------------+---------+---------+----------+------+------+
| fs_cold_1v98   | fs      | 1.98    | -40      | high | high |
+----------------+---------+---------+----------+------+------+
| fs_hot_1v62    | fs      | 1.62    | 125      | high | high |
+----------------+---------+---------+----------+------+------+
| fs_hot_1v98    | fs      | 1.98    | 125      | high | high |
+----------------+---------+---------+----------+------+------+
| ss_cold_low_rc | ss      | 1.62    | -40      | low  | low  |
+----------------+---------+---------+----------+------+------+
| ff_hot_high_rc | ff      | 1.98    | 125      | high | high |
+----------------+---------+---------+----------+------+------+

Note that ss_cold_1v62, sf_cold_1v62 and fs_hot_1v62 are the sign-off
corners ss_cold, sf_cold and fs_hot. The res and cap keys reach only the
kit's resistors and capacitors. The poly resistors that drive the bitlines
of the sa_offset testbench are the only such devices in these runs. The
extracted wire capacitance and the estimated wire loads are fixed values, so
every other testbench gives the same figures at ss_cold_low_rc as at
ss_cold_1v62.

3 Limits
========

A point fails where a figure crosses one of the following limits. The access
limit applies at 1.62 V only.

+----------------------------------+-------------+----------------------------+
| Figure                           | Limit       | Testbench                  |
+==================================+=============+============================+
| Read SNM                         | >= 120 mV   | snm                        |
+----------------------------------+-------------+----------------------------+
| Offset, one sample               | <= 15 mV    | sa_offset                  |
+----------------------------------+-------------+----------------------------+
| Read errors, write errors        | 0 bits      | column                     |
+----------------------------------+-------------+----------------------------+
| Split at sense enable            | >= 100 mV   | column, read_access        |
+----------------------------------+-------------+----------------------------+
| FAST access at 1.62 V            | <= 5.0 ns   | read_access                |
+----------------------------------+-------------+----------------------------+
| Wake peak current                | <= 10 mA    | wake                       |
+----------------------------------+-------------+----------------------------+
| Wake errors                      | 0 bits      | wake                       |
+----------------------------------+-------------+----------------------------+

4 Bitcell
=========

The read static noise margin of the bitcell schematic at each point is given
below. The smallest margin is at sf_hot_1v62.

+----------------+---------------+--------+
| Point          | Read SNM (mV) | Status |
+================+===============+========+
| ss_cold_1v62   | 419.3         | met    |
+----------------+---------------+--------+
| ss_cold_1v98   | 493.6         | met    |
+----------------+---------------+--------+
| ff_hot_1v62    | 335.5         | met    |
+----------------+---------------+--------+
| sf_cold_1v62   | 332.8         | met    |
+----------------+---------------+--------+
| sf_cold_1v98   | 390.9         | met    |
+----------------+---------------+--------+
| sf_hot_1v62    | 298.7         | met    |
+----------------+---------------+--------+
| sf_hot_1v98    | 325.9         | met    |
+----------------+---------------+--------+
| fs_cold_1v62   | 449.9         | met    |
+----------------+---------------+--------+
| fs_cold_1v98   | 518.5         | met    |
+----------------+---------------+--------+
| fs_hot_1v62    | 414.5         | met    |
+----------------+---------------+--------+
| fs_hot_1v98    | 452.4         | met    |
+----------------+---------------+--------+
| ss_cold_low_rc | 419.3         | met    |
+----------------+---------------+--------+
| ff_hot_high_rc | 360.7         | met    |
+----------------+---------------+--------+

5 Sense Amplifier
=================

The offset and the resolve time of the sense amplifier schematic are given
below. The offset is the systematic value of one sample, found by bisection,
so it carries no mismatch.

+----------------+-------------+--------------+--------+
| Point          | Offset (mV) | Resolve (ps) | Status |
+================+=============+==============+========+
| ss_cold_1v62   | -0.02       | 191.1        | met    |
+----------------+-------------+--------------+--------+
| ss_cold_1v98   | -0.42       | 129.8        | met    |
+----------------+-------------+--------------+--------+
| ff_hot_1v62    | 0.12        | 131.9        | met    |
+----------------+-------------+--------------+--------+
| sf_cold_1v62   | -0.02       | 169.0        | met    |
+----------------+-------------+--------------+--------+
| sf_cold_1v98   | 0.22        | 115.8        | met    |
+----------------+-------------+--------------+--------+
| sf_hot_1v62    | 0.07        | 169.7        | met    |
+----------------+-------------+--------------+--------+
| sf_hot_1v98    | 0.12        | 129.2        | met    |
+----------------+-------------+--------------+--------+
| fs_cold_1v62   | -0.02       | 147.1        | met    |
+----------------+-------------+--------------+--------+
| fs_cold_1v98   | 0.17        | 104.3        | met    |
+----------------+-------------+--------------+--------+
| fs_hot_1v62    | 0.12        | 158.9        | met    |
+----------------+-------------+--------------+--------+
| fs_hot_1v98    | 0.17        | 121.9        | met    |
+----------------+-------------+--------------+--------+
| ss_cold_low_rc | -0.02       | 190.5        | met    |
+----------------+-------------+--------------+--------+
| ff_hot_high_rc | 0.07        | 104.5        | met    |
+----------------+-------------+--------------+--------+

6 Column
========

The extracted column slice, written and read on its nearest and farthest
cell, gives the figures below. The split is taken on the sense nodes at SAE.

+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| Point          | Read errors | Write errors | Split (mV) | Bitline split (mV) | WL pulse (ps) | Status |
+================+=============+==============+============+====================+===============+========+
| ss_cold_1v62   | 0           | 0            | 439        | 785                | 214           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ss_cold_1v98   | 0           | 0            | 751        | 1202               | 197           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ff_hot_1v62    | 0           | 0            | 657        | 701                | 178           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_cold_1v62   | 0           | 0            | 465        | 1413               | 237           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_cold_1v98   | 0           | 0            | 760        | 1684               | 200           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_hot_1v62    | 0           | 0            | 607        | 872                | 198           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_hot_1v98    | 0           | 0            | 839        | 1135               | 184           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_cold_1v62   | 0           | 0            | 505        | 531                | 173           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_cold_1v98   | 0           | 0            | 875        | 961                | 170           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_hot_1v62    | 0           | 0            | 346        | 338                | 152           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_hot_1v98    | 0           | 0            | 644        | 636                | 159           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ss_cold_low_rc | 0           | 0            | 439        | 785                | 214           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ff_hot_high_rc | 0           | 0            | 912        | 986                | 171           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+

7 Read Path
===========

The FAST read of the macro gives the access time, the split on the sense
nodes at sense enable and the read energy per word below. The split is under
100 mV at four points, all at 1.62 V and -40 C. The read_access testbench
prints no bit error count, so this run does not show whether those reads
returned the right data.

+----------------+-------------+------------+-------------+-------------------+
| Point          | Access (ns) | Split (mV) | Energy (pJ) | Status            |
+================+=============+============+=============+===================+
| ss_cold_1v62   | 4.21        | 46         | 4.25        | **fails** (split) |
+----------------+-------------+------------+-------------+-------------------+
| ss_cold_1v98   | 2.62        | 214        | 6.48        | met               |
+----------------+-------------+------------+-------------+-------------------+
| ff_hot_1v62    | 2.49        | 109        | 4.83        | met               |
+----------------+-------------+------------+-------------+-------------------+
| sf_cold_1v62   | 3.53        | 73         | 4.03        | **fails** (split) |
+----------------+-------------+------------+-------------+-------------------+
| sf_cold_1v98   | 2.21        | 238        | 6.23        | met               |
+----------------+-------------+------------+-------------+-------------------+
| sf_hot_1v62    | 2.94        | 149        | 4.35        | met               |
+----------------+-------------+------------+-------------+-------------------+
| sf_hot_1v98    | 2.16        | 278        | 6.73        | met               |
+----------------+-------------+------------+-------------+-------------------+
| fs_cold_1v62   | 3.33        | 72         | 4.56        | **fails** (split) |
+----------------+-------------+------------+-------------+-------------------+
| fs_cold_1v98   | 2.18        | 211        | 6.78        | met               |
+----------------+-------------+------------+-------------+-------------------+
| fs_hot_1v62    | 3.27        | 179        | 5.10        | met               |
+----------------+-------------+------------+-------------+-------------------+
| fs_hot_1v98    | 2.36        | 297        | 7.75        | met               |
+----------------+-------------+------------+-------------+-------------------+
| ss_cold_low_rc | 4.21        | 46         | 4.25        | **fails** (split) |
+----------------+-------------+------------+-------------+-------------------+
| ff_hot_high_rc | 1.88        | 235        | 7.64        | met               |
+----------------+-------------+------------+-------------+-------------------+

The access time stays under the 5 ns limit at every point, and the slowest
read (4.21 ns at ss_cold_1v62) is over the 3.5 ns stretch goal. The read
energy is limited at tt only, so it is given here for reference.

8 Wake
======

The wake testbench powers the periphery down and up again and reads a kept
word from 9.8 ns after PD is released. Its figures are given below. VDDP
ready is the time from PD release until VDDP is within 5% of VDD.

+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| Point          | Wake peak (mA) | Wake errors | VDDP ready (ns) | VDDP min in read (V) | Droop (%) | Status |
+================+================+=============+=================+======================+===========+========+
| ss_cold_1v62   | 2.66           | 0           | 4.13            | 1.602                | 1.12      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ss_cold_1v98   | 5.73           | 0           | 2.79            | 1.954                | 1.30      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ff_hot_1v62    | 3.91           | 0           | 3.58            | 1.593                | 1.68      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_cold_1v62   | 2.71           | 0           | 4.08            | 1.600                | 1.23      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_cold_1v98   | 5.65           | 0           | 2.81            | 1.951                | 1.45      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_hot_1v62    | 3.77           | 0           | 3.65            | 1.597                | 1.42      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_hot_1v98    | 6.32           | 0           | 2.85            | 1.949                | 1.56      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_cold_1v62   | 3.95           | 0           | 3.17            | 1.599                | 1.30      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_cold_1v98   | 7.32           | 0           | 2.36            | 1.951                | 1.47      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_hot_1v62    | 4.57           | 0           | 3.28            | 1.598                | 1.37      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_hot_1v98    | 7.35           | 0           | 2.62            | 1.950                | 1.49      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ss_cold_low_rc | 2.66           | 0           | 4.13            | 1.602                | 1.12      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ff_hot_high_rc | 6.18           | 0           | 2.85            | 1.944                | 1.80      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+

9 Failing Points
================

Every failing point of this run is listed below. All four are a FAST split
under 100 mV in the macro at 1.62 V and -40 C. No other block failed at any
point.

+----------------+---------------+------------+-------------+--------------------+
| Point          | Testbench     | Split (mV) | Access (ns) | Limit missed       |
+================+===============+============+=============+====================+
| ss_cold_1v62   | read_access   | 46         | 4.21        | split >= 100 mV    |
+----------------+---------------+------------+-------------+--------------------+
| ss_cold_low_rc | read_access   | 46         | 4.21        | split >= 100 mV    |
+----------------+---------------+------------+-------------+--------------------+
| sf_cold_1v62   | read_access   | 73         | 3.53        | split >= 100 mV    |
+----------------+---------------+------------+-------------+--------------------+
| fs_cold_1v62   | read_access   | 72         | 3.33        | split >= 100 mV    |
+----------------+---------------+------------+-------------+--------------------+

Because ss_cold_1v62 and sf_cold_1v62 are the sign-off corners ss_cold and
sf_cold, the row split_fast is expected to fail at both in a sign-off run of
the same working tree, which lists the drawn column. The column testbench
shows 439 mV to 505 mV at the same points. Note that its word-line pulse is
widened to 0.15 ns at the source, against the macro's FAST pulse of about
0.12 ns at ss_cold. ff_hot_1v62 passes with 109 mV, the smallest margin among
the points that pass.

10 Changes since this run
=========================

After this run the FAST tap was lengthened from a channel of 0.2 um to 0.3
um and the output latch of the slice was compacted. On that design, signoff
sim of read_access gave a split of 322 mV at ss_cold and 382 mV at sf_cold
(1.62 V, -40 C) on the extracted column, and the checkerboard read every word
at all five corners. The crossings have not been run again on it, and
signoff/pending lists them.

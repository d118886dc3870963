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

Every figure comes from one run of ``make crossings`` on commit 2355ae7 of
2026-12-24, with a clean working tree, whose figures and logs are written
under build/crossings. The run took 27.5 minutes with at most three
simulations at once, and 80 CPU-minutes. Section 9 gives the failures of the
first run, made on an earlier state of the design, and how they were mended.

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
| ss_cold_1v62   | 0           | 0            | 481        | 833                | 214           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ss_cold_1v98   | 0           | 0            | 800        | 1297               | 197           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ff_hot_1v62    | 0           | 0            | 708        | 765                | 178           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_cold_1v62   | 0           | 0            | 498        | 1453               | 237           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_cold_1v98   | 0           | 0            | 793        | 1751               | 200           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_hot_1v62    | 0           | 0            | 645        | 947                | 198           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_hot_1v98    | 0           | 0            | 879        | 1238               | 184           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_cold_1v62   | 0           | 0            | 562        | 579                | 173           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_cold_1v98   | 0           | 0            | 924        | 1058               | 170           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_hot_1v62    | 0           | 0            | 387        | 370                | 152           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_hot_1v98    | 0           | 0            | 705        | 695                | 159           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ss_cold_low_rc | 0           | 0            | 481        | 833                | 214           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ff_hot_high_rc | 0           | 0            | 977        | 1074               | 171           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+

7 Read Path
===========

The FAST read of the macro gives the access time, the split on the sense
nodes at sense enable and the read energy per word below. The smallest split
is 322 mV at ss_cold_1v62, 3.2 times the 100 mV limit. The read_access
testbench prints no bit error count, so this run does not show whether those
reads returned the right data. The checkerboard shows that at the five
sign-off corners only.

+----------------+-------------+------------+-------------+--------+
| Point          | Access (ns) | Split (mV) | Energy (pJ) | Status |
+================+=============+============+=============+========+
| ss_cold_1v62   | 3.13        | 322        | 3.44        | met    |
+----------------+-------------+------------+-------------+--------+
| ss_cold_1v98   | 1.99        | 529        | 5.31        | met    |
+----------------+-------------+------------+-------------+--------+
| ff_hot_1v62    | 1.92        | 447        | 4.03        | met    |
+----------------+-------------+------------+-------------+--------+
| sf_cold_1v62   | 2.65        | 382        | 3.37        | met    |
+----------------+-------------+------------+-------------+--------+
| sf_cold_1v98   | 1.69        | 568        | 5.19        | met    |
+----------------+-------------+------------+-------------+--------+
| sf_hot_1v62    | 2.26        | 476        | 3.62        | met    |
+----------------+-------------+------------+-------------+--------+
| sf_hot_1v98    | 1.69        | 635        | 5.61        | met    |
+----------------+-------------+------------+-------------+--------+
| fs_cold_1v62   | 2.50        | 353        | 3.63        | met    |
+----------------+-------------+------------+-------------+--------+
| fs_cold_1v98   | 1.67        | 543        | 5.51        | met    |
+----------------+-------------+------------+-------------+--------+
| fs_hot_1v62    | 2.51        | 433        | 4.15        | met    |
+----------------+-------------+------------+-------------+--------+
| fs_hot_1v98    | 1.83        | 594        | 6.42        | met    |
+----------------+-------------+------------+-------------+--------+
| ss_cold_low_rc | 3.13        | 322        | 3.44        | met    |
+----------------+-------------+------------+-------------+--------+
| ff_hot_high_rc | 1.48        | 619        | 6.45        | met    |
+----------------+-------------+------------+-------------+--------+

The access time stays under the 3.5 ns stretch goal at every point, and the
slowest read is 3.13 ns at ss_cold_1v62. The read energy is limited at tt
only, so it is given here for reference.

8 Wake
======

The wake testbench powers the periphery down and up again and reads a kept
word from 9.8 ns after PD is released. Its figures are given below. VDDP
ready is the time from PD release until VDDP is within 5% of VDD.

+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| Point          | Wake peak (mA) | Wake errors | VDDP ready (ns) | VDDP min in read (V) | Droop (%) | Status |
+================+================+=============+=================+======================+===========+========+
| ss_cold_1v62   | 2.67           | 0           | 4.06            | 1.601                | 1.19      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ss_cold_1v98   | 5.74           | 0           | 2.74            | 1.953                | 1.37      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ff_hot_1v62    | 3.92           | 0           | 3.49            | 1.592                | 1.75      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_cold_1v62   | 2.72           | 0           | 4.02            | 1.600                | 1.25      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_cold_1v98   | 5.67           | 0           | 2.76            | 1.951                | 1.47      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_hot_1v62    | 3.78           | 0           | 3.57            | 1.596                | 1.51      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_hot_1v98    | 6.33           | 0           | 2.79            | 1.948                | 1.63      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_cold_1v62   | 3.96           | 0           | 3.11            | 1.598                | 1.37      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_cold_1v98   | 7.35           | 0           | 2.31            | 1.950                | 1.54      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_hot_1v62    | 4.57           | 0           | 3.23            | 1.596                | 1.46      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_hot_1v98    | 7.35           | 0           | 2.58            | 1.949                | 1.59      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ss_cold_low_rc | 2.67           | 0           | 4.06            | 1.601                | 1.19      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ff_hot_high_rc | 6.20           | 0           | 2.79            | 1.943                | 1.85      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+

9 Failures of the First Run
===========================

No point of the run above fails. The first run of ``make crossings`` was
made on commit 43de77d with uncommitted changes, with a FAST tap of two
inverters of 0.2 um channel, and before the output latch of the slice was
compacted. Its FAST split was under 100 mV at four points, all at 1.62 V and
-40 C. No other block failed at any point.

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

At 1.62 V and -40 C the FAST word-line pulse was too short for the cell
current of the slow corners to split the sense nodes by 100 mV. The tap's
channel was lengthened to 0.3 um, which widens the pulse, and the latch nodes
of the slice lost 2 to 4 fF. The run above is of the mended design. Because
ss_cold_1v62 and sf_cold_1v62 are the sign-off corners ss_cold and sf_cold,
split_fast of the sign-off run covers two of those points. The other two,
fs_cold_1v62 and ss_cold_low_rc, stand only in this document, at 353 mV and
322 mV.

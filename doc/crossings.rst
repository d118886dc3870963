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

Every figure comes from one run of ``make crossings`` on commit f9e42f2,
the full-height FAST word line of the third revision with the SNB dummy
strip, with a clean working tree, whose figures and logs are written under
build/crossings. The run took 33.4 minutes of wall time with at most three
simulations at once, on a machine busy with other runs, and its CPU time
was not recorded. Every point meets every limit. Section 9 gives the
failure of the run before it, on commit 6da1fe3, and section 10 the
failures of the first run on an earlier state of the design and how they
were mended.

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
so it carries no mismatch. It stays within 0.5 mV of zero at every point.

+----------------+-------------+--------------+--------+
| Point          | Offset (mV) | Resolve (ps) | Status |
+================+=============+==============+========+
| ss_cold_1v62   | -0.02       | 203.2        | met    |
+----------------+-------------+--------------+--------+
| ss_cold_1v98   | -0.37       | 138.2        | met    |
+----------------+-------------+--------------+--------+
| ff_hot_1v62    | 0.12        | 139.7        | met    |
+----------------+-------------+--------------+--------+
| sf_cold_1v62   | -0.02       | 177.4        | met    |
+----------------+-------------+--------------+--------+
| sf_cold_1v98   | 0.17        | 121.8        | met    |
+----------------+-------------+--------------+--------+
| sf_hot_1v62    | 0.07        | 179.4        | met    |
+----------------+-------------+--------------+--------+
| sf_hot_1v98    | 0.12        | 137.0        | met    |
+----------------+-------------+--------------+--------+
| fs_cold_1v62   | -0.02       | 156.8        | met    |
+----------------+-------------+--------------+--------+
| fs_cold_1v98   | 0.17        | 111.2        | met    |
+----------------+-------------+--------------+--------+
| fs_hot_1v62    | 0.02        | 169.7        | met    |
+----------------+-------------+--------------+--------+
| fs_hot_1v98    | -0.02       | 129.5        | met    |
+----------------+-------------+--------------+--------+
| ss_cold_low_rc | -0.02       | 202.5        | met    |
+----------------+-------------+--------------+--------+
| ff_hot_high_rc | 0.07        | 111.3        | met    |
+----------------+-------------+--------------+--------+

6 Column
========

The extracted column slice, written and read on its nearest and farthest
cell, gives the figures below. The split is taken on the sense nodes at SAE.

+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| Point          | Read errors | Write errors | Split (mV) | Bitline split (mV) | WL pulse (ps) | Status |
+================+=============+==============+============+====================+===============+========+
| ss_cold_1v62   | 0           | 0            | 586        | 1495               | 416           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ss_cold_1v98   | 0           | 0            | 891        | 1899               | 431           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ff_hot_1v62    | 0           | 0            | 892        | 1444               | 450           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_cold_1v62   | 0           | 0            | 561        | 1569               | 408           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_cold_1v98   | 0           | 0            | 850        | 1915               | 424           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_hot_1v62    | 0           | 0            | 741        | 1496               | 441           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| sf_hot_1v98    | 0           | 0            | 1032       | 1812               | 445           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_cold_1v62   | 0           | 0            | 765        | 1498               | 436           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_cold_1v98   | 0           | 0            | 1042       | 1856               | 442           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_hot_1v62    | 0           | 0            | 875        | 1242               | 461           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| fs_hot_1v98    | 0           | 0            | 1195       | 1679               | 458           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ss_cold_low_rc | 0           | 0            | 586        | 1495               | 416           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+
| ff_hot_high_rc | 0           | 0            | 1205       | 1788               | 449           | met    |
+----------------+-------------+--------------+------------+--------------------+---------------+--------+

7 Read Path
===========

The FAST read of the macro gives the access time, the split on the sense
nodes at sense enable, the lowest FAST word-line height as a fraction of
VDDP and the read energy per word below. The smallest split is 526 mV at
sf_cold_1v62, and every word line reaches 0.979 of VDDP or more. The
read_access testbench prints no bit error count, so this run does not show
whether those reads returned the right data. The checkerboard shows that at
the five sign-off corners only.

+----------------+-------------+------------+-----------+-------------+--------+
| Point          | Access (ns) | Split (mV) | WL height | Energy (pJ) | Status |
+================+=============+============+===========+=============+========+
| ss_cold_1v62   | 3.24        | 572        | 0.995     | 4.95        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| ss_cold_1v98   | 2.08        | 832        | 0.993     | 7.54        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| ff_hot_1v62    | 1.98        | 746        | 0.979     | 5.84        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| sf_cold_1v62   | 2.71        | 526        | 0.984     | 4.76        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| sf_cold_1v98   | 1.75        | 780        | 0.985     | 7.32        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| sf_hot_1v62    | 2.35        | 675        | 0.989     | 5.12        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| sf_hot_1v98    | 1.76        | 871        | 0.985     | 7.94        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| fs_cold_1v62   | 2.58        | 716        | 0.996     | 5.15        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| fs_cold_1v98   | 1.73        | 934        | 0.993     | 7.95        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| fs_hot_1v62    | 2.65        | 797        | 0.995     | 5.89        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| fs_hot_1v98    | 1.92        | 990        | 0.995     | 9.18        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| ss_cold_low_rc | 3.24        | 572        | 0.995     | 4.95        | met    |
+----------------+-------------+------------+-----------+-------------+--------+
| ff_hot_high_rc | 1.53        | 936        | 0.980     | 9.37        | met    |
+----------------+-------------+------------+-----------+-------------+--------+

The access time stays under the 3.5 ns stretch goal at every point, and the
slowest read is 3.24 ns at ss_cold_1v62. The read energy is limited at tt
only, so it is given here for reference.

8 Wake
======

The wake testbench powers the periphery down and up again and reads a kept
word 9.8 ns after PD is released. Its figures are given below. VDDP
ready is the time from PD release until VDDP is within 5% of VDD.

+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| Point          | Wake peak (mA) | Wake errors | VDDP ready (ns) | VDDP min in read (V) | Droop (%) | Status |
+================+================+=============+=================+======================+===========+========+
| ss_cold_1v62   | 2.56           | 0           | 4.51            | 1.601                | 1.17      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ss_cold_1v98   | 5.55           | 0           | 3.05            | 1.954                | 1.34      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ff_hot_1v62    | 3.75           | 0           | 3.98            | 1.592                | 1.72      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_cold_1v62   | 2.60           | 0           | 4.48            | 1.600                | 1.23      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_cold_1v98   | 5.44           | 0           | 3.11            | 1.952                | 1.44      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_hot_1v62    | 3.62           | 0           | 4.03            | 1.596                | 1.48      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| sf_hot_1v98    | 6.09           | 0           | 3.15            | 1.949                | 1.59      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_cold_1v62   | 3.80           | 0           | 3.46            | 1.598                | 1.33      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_cold_1v98   | 7.10           | 0           | 2.58            | 1.950                | 1.50      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_hot_1v62    | 4.36           | 0           | 3.63            | 1.597                | 1.43      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| fs_hot_1v98    | 7.05           | 0           | 2.89            | 1.950                | 1.53      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ss_cold_low_rc | 2.56           | 0           | 4.51            | 1.601                | 1.17      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+
| ff_hot_high_rc | 5.96           | 0           | 3.17            | 1.944                | 1.80      | met    |
+----------------+----------------+-------------+-----------------+----------------------+-----------+--------+

9 Systematic Offset of the Sense Amplifier
==========================================

The run before this one, on commit 6da1fe3, gave the sense amplifier
schematic a systematic offset of 34 to 58 mV at every point, against the
15 mV of section 3 and under 0.5 mV in the run on commit 2355ae7, before
the dummies entered the schematic. Its cause was the pair dummies MD1 and
MD2, held off on VSS with their drains on SN, so SN alone carried two more
drain junctions and two gate overlaps (Reads of 0 Taken as 1). ``signoff
sim signoff/westor.toml sa_offset --corner ss_cold --samples 0`` on commit
229242f gave 37.6 mV with the dummies as drawn, 20.0 mV with their drain
area and perimeter set to zero in a copy of the netlist, and -0.02 mV with
both removed. The drawn slice leaned toward reading a 1 by about 12 mV.

Commit 40e0c2f adds two held-off dummies on SNB at the pair's finger size,
drawn beside the tail and carried in the schematic, so SN and SNB see the
same devices (Systematic offset from the held-off dummies). The run of
section 5 gives -0.37 to 0.17 mV at the 13 points, and the offset sigma at
ss_cold under mismatch is 13.15 mV on commit 40e0c2f, against the
specification's 15 mV.

10 Failures of the First Run
============================

The first run of ``make crossings`` was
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
of the slice lost 2 to 4 fF. Because ss_cold_1v62 and sf_cold_1v62 are the
sign-off corners ss_cold and sf_cold, split_fast of the sign-off run covers
two of those points. The other two, fs_cold_1v62 and ss_cold_low_rc, stand
only in this document, at 716 mV and 572 mV in the run of section 7.

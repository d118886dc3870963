============================
Westor Read Energy Attempts
============================

1 Design
========

The read energy is the supply energy of the macro over the 10 ns of a FAST
read cycle at tt, 1.8 V and 27 C, with every Q bit toggling (read_access,
energy_pj, the larger of the reads that raise Q and those that lower it).
The limit of the specification is 4 pJ a word. Every figure below comes
from `signoff sim` of read_access at tt on the schematic, with the cells of
the attempt.

2 Where the energy goes
=======================

The periphery supply was split by block with 0 V sources in a copy of the
macro netlist, on the cells of attempt 2. The following table gives the
energy of a read that raises every Q bit.

+--------------------------------------------+--------+
| Block                                      | pJ     |
+============================================+========+
| Precharge (bitlines and sense nodes)       | 2.00   |
| Output latches and Q into the bench load   | 2.39   |
| SAE and ISO chain and lines                | 1.19   |
| Control (clock gate, PCH_N, latch gates)   | 0.94   |
| Input latches                              | 0.31   |
| Predecoders and word-line drivers          | 0.28   |
| Sense amplifiers                           | 0.21   |
| Total                                      | 7.28   |
+--------------------------------------------+--------+

The cell reads 133 uA at tt, about 1.8 times the plan's figure, so the
falling bitline of every pair is empty before SAE fires, and every sense
node that falls goes to 0 V. The 16 Q loads alone take 1.7 pJ on a read
that raises them (16 times the 0.107 pJ of one Q load, E_Q of the model's
column run at tt on commit 9fb6f31).

3 Attempts
==========

Each attempt and its figure are listed below.

+-----+--------------------------------------------------+------------+
| No. | Change                                           | energy_pj  |
+=====+==================================================+============+
| 0   | First cut (4 um isolation, 3 um latch pair,      | 8.42       |
|     | 1 um precharge, keeper output latch)             |            |
+-----+--------------------------------------------------+------------+
| 1   | 2 um isolation, 2 um latch pair, 0.6 um          | 7.47       |
|     | precharge, lighter ISO driver and Q buffer       |            |
+-----+--------------------------------------------------+------------+
| 2   | Attempt 1 with a NAND output latch, both nodes   | 7.28       |
|     | driven, so the Q buffer sees a sharp edge        |            |
+-----+--------------------------------------------------+------------+
| 3   | Attempt 2 with the word line released at ISO     | 7.27       |
|     | instead of SAE (a copy of the macro netlist)     |            |
+-----+--------------------------------------------------+------------+

Attempt 3 made no difference because the falling bitline is already empty
when ISO closes. Attempts 1 and 2 are in the cells. Attempt 3 was not kept.

4 Attempts on the second revision
=================================

The second revision of the plan ends the word line at the selected tap
through the gated predecoder clock, closes ISO after the word line has
fallen, gates the SAFE extension off in FAST reads and closes the data
latches only in writes. Each attempt below was measured by make
energy-split, which runs the raising read of read_access (the window from
60 ns to 70 ns, with all four address bits toggling) at tt on the schematic
with every periphery block on its own VDDP branch. Attempt 6 was also
measured by read_access at tt on the extracted column (signoff sim of
read_access at tt, tt and ss_cold and sf_cold). The following table gives
each attempt's block split in pJ.

+---------------------------------+--------+--------+--------+
| Block                           | 4      | 5      | 6      |
+=================================+========+========+========+
| Precharge (bitlines, sense      | 0.77   | 0.58   | 1.09   |
| nodes)                          |        |        |        |
+---------------------------------+--------+--------+--------+
| Output latches and Q            | 2.01   | 2.03   | 1.87   |
+---------------------------------+--------+--------+--------+
| Control                         | 0.60   | 0.58   | 0.54   |
+---------------------------------+--------+--------+--------+
| SAE and ISO chain and lines     | 0.53   | 0.48   | 0.38   |
+---------------------------------+--------+--------+--------+
| Control and address latches     | 0.30   | 0.25   | 0.25   |
+---------------------------------+--------+--------+--------+
| Predecoders                     | 0.22   | 0.14   | 0.15   |
+---------------------------------+--------+--------+--------+
| Sense amplifiers                | 0.12   | 0.10   | 0.12   |
+---------------------------------+--------+--------+--------+
| Word-line drivers               | 0.09   | 0.07   | 0.07   |
+---------------------------------+--------+--------+--------+
| Total of the raising read       | 4.65   | 4.23   | 4.46   |
+---------------------------------+--------+--------+--------+

The attempts differ as follows.

+-----+--------------------------------------------------+---------------------------------+
| No. | Change                                           | Result                          |
+=====+==================================================+=================================+
| 4   | Second revision as planned: FAST tap of four     | 4.65 pJ on the schematic with   |
|     | minimum inverters, 0.6 um isolation gates, lean  | the first estimates of wire     |
|     | NAND-free output latch, data latches closed only | (bitline 15 fF, sense node      |
|     | in writes                                        | 2 fF, rows 20 fF). Bitline      |
|     |                                                  | swing 0.5 V at tt               |
+-----+--------------------------------------------------+---------------------------------+
| 5   | FAST tap of two inverters at 0.2 um channel,     | 4.23 pJ on the schematic. On    |
|     | tail 0.84 um, latch foot 0.42 um, Q buffer       | the first extracted column      |
|     | 0.42/0.84 um, precharge 0.5 um, lighter PCH_N    | 5.44 pJ at tt, and a split of   |
|     | driver, static predecoder of 0.84 um NAND2       | 46 mV at 1.62 V and -40 C, so   |
|     |                                                  | the cold corners failed         |
+-----+--------------------------------------------------+---------------------------------+
| 6   | Compacted output latch in the slice (its nodes   | 4.47 pJ at tt on the extracted  |
|     | from 4 to 6.5 fF down to 0.5 to 1.9 fF of wire,  | column (4.46 pJ split on the    |
|     | SAE 4.5 to 1.5 fF a slice), FAST tap at 0.3 um   | schematic). Split 506 mV at tt, |
|     | channel for the cold corners                     | 322 mV at ss_cold, 382 mV at    |
|     |                                                  | sf_cold; access 3.13 ns at      |
|     |                                                  | ss_cold                         |
+-----+--------------------------------------------------+---------------------------------+

5 What remains
==============

The row stays missed, with 4.47 pJ on the extracted column as its best figure
that also holds the cold corners, and is listed on signoff/pending. The same
design gives 4.49 pJ since the read testbench takes trtol=1 and 100 ps steps
(CI run of Westor Datasheet, section 11). Three
attempts on this structure have been made. The floor of the raising read is
set by the 16 Q loads (1.7 pJ), the 16 sense nodes that fall to 0 V and
are restored (about 9 fF each with the slice's wire, 0.47 pJ), and the
address toggle through four input latches and the static predecoder (about
0.35 pJ). The tap is a chain of gates, so its pulse stretches at the slow
corner by about the same factor as the cell current falls, and the pulse
that keeps 150 mV on the sense nodes at ss_cold gives about 0.5 V of bitline
swing at tt. The tap at 0.2 um channel, with 0.3 V at tt, lost the cold
corners. A further attempt needs a word-line pulse that tracks the cell
current (a replica bitline) and a sense node lighter than the slice now
draws (3.7 fF of wire), which is a change of the plan and needs its review.

6 The full-height word line of the third revision
=================================================

The third revision puts yield first: the FAST word line reaches full
height, with its 10-90% rise under a third of the window at ss_cold and
sf_cold. The design of commit dfb7b7c (20/4 um NOR, 8/10 um gated
predecoder, 10/12 um ACLK gate, 6/6 um RD_N gate, window inverters at
L = 0.15 um) gives 6.34 pJ at tt (read_access on that commit, extracted
column, schematic periphery; mean 5.48 pJ over the four FAST reads), with a
tt bitline split near 1.75 V and a FAST sense-node split at ss_cold of
574.8 mV, which the column's 30 samples at ss_cold hold at 552.4 mV or more.
No energy split by block was run on it. About 0.5 pJ of the rise is the
bitline swing and about 1.3 pJ the wider decode path, by the estimate in
the design note Full-height FAST word line: swallowed and stretched
(section 4), which also names the next attempt: a lighter decode path with
a longer window, since the bitline swing is near its full height already.
This is the first recorded figure on the third revision's structure.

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
node that falls goes to 0 V. The 16 Q loads alone take about 1.7 pJ (their
capacitance times VDD squared) on a read that raises them.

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

4 What remains
==============

The row stays missed and is listed on signoff/pending with its figure. The
following estimate, made from the block split of section 2 and the device
sizes, shows how far the present architecture can go. The periphery was sized
for speed (FAST access 1.78 ns against 5 ns at 1.62 V), so its drivers, the
SAFE chain (which toggles in FAST reads too) and the output latches can all be
made lighter, for about 1 pJ. A word line released from the tap instead of
SAE, so that it falls as ISO closes, would take about 0.6 pJ off the bitline
restore. The Q loads stay at about 1.7 pJ on a read that raises every bit, and
each falling sense node costs about 0.04 pJ. That leaves about 5.5 pJ for the
larger of the two reads, still over the 4 pJ limit, so a further attempt needs
a change of the plan (a word line that tracks the cell current through a
replica column, and smaller sense nodes) and its review.

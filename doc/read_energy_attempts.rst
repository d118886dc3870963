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

6 Attempts on the third revision
================================

The third revision puts yield first: the FAST word line must reach 95% of
VDDP before it falls, with its 10-90% rise under about a third of the
window at ss_cold and sf_cold, and no attempt may break the yield rule of
Westor Architecture, section 5. Each attempt below was measured by make
energy-split (schematic, periphery supply split by block) and by
read_access at tt on the extracted column, and its word-line height comes
from read_access or from ``signoff sim bench/wl_pulse_nominal.toml
wl_pulse`` (reduced macro, no mismatch). The following table gives each
attempt's block split of the raising read in pJ.

+---------------------------------+--------+--------+
| Block                           | 7      | 8      |
+=================================+========+========+
| Precharge (bitlines, sense      | 1.28   | 1.17   |
| nodes)                          |        |        |
+---------------------------------+--------+--------+
| Output latches and Q            | 1.89   | 1.88   |
+---------------------------------+--------+--------+
| Control                         | 0.81   | 0.68   |
+---------------------------------+--------+--------+
| SAE and ISO chain and lines     | 0.54   | 0.46   |
+---------------------------------+--------+--------+
| Control and address latches     | 0.47   | 0.36   |
+---------------------------------+--------+--------+
| Predecoders                     | 0.74   | 0.45   |
+---------------------------------+--------+--------+
| Sense amplifiers                | 0.12   | 0.12   |
+---------------------------------+--------+--------+
| Word-line drivers               | 0.16   | 0.12   |
+---------------------------------+--------+--------+
| Total of the raising read       | 6.01   | 5.24   |
+---------------------------------+--------+--------+

The attempts differ as follows.

+-----+--------------------------------------------------+---------------------------------+
| No. | Change                                           | Result                          |
+=====+==================================================+=================================+
| 7   | The design of commit d27d201: NOR 20/4 um,       | 6.34 pJ at tt on the extracted  |
|     | gated predecoder NAND3 8/10 um, ACLK NAND2       | column (read_access on commit   |
|     | 10/12 um, RD_N NAND3 6/6 um, FAST window of two  | 2d004a9, same circuit). Word    |
|     | inverters at L = 0.15 um, ISO timed per tap. The | line at 0.980 of VDDP or more   |
|     | shortest window whose rise is about a third of   | at every corner. Yield rule     |
|     | it at sf_cold                                    | holds, smallest margin 236.4 mV |
|     |                                                  | (sf_cold, reads of 0). Kept     |
+-----+--------------------------------------------------+---------------------------------+
| 8   | Attempt 7 with a decode path about 0.6 times as  | 5.53 pJ at tt on the extracted  |
|     | wide: NOR 12/2.5 um, gated predecoder 5/6 um,    | column. wl_peak_fast 0.945 at   |
|     | ACLK 6/7 um, RD_N 4/4 um, same window            | tt and 0.936 at 1.62 V and      |
|     |                                                  | 125 C (read_access), 0.891 at   |
|     |                                                  | sf_cold (reduced macro), and at |
|     |                                                  | ff_hot PA_N fell only to about  |
|     |                                                  | 0.2 V in a V-shaped pulse.      |
|     |                                                  | Breaks the full-height rule, so |
|     |                                                  | the yield rule was not run. Not |
|     |                                                  | kept                            |
+-----+--------------------------------------------------+---------------------------------+

Attempt 7's split comes from make energy-split on commit 229242f, which
holds the design of commit d27d201, and its yield margin from make
yield-rule on commit d27d201 (Westor Column Under
Mismatch, section 7). Attempt 8 was a copy of commit 229242f with the four
schematics edited and the netlists rebuilt. Its rise at sf_cold was 179 to
196 ps against a window of 289 to 298 ps at half VDDP, about two thirds of
it, so the word line fell before it reached full height. A lighter decode
path needs a wider window to keep the rise under a third of it, and the
wider window lets the bitline fall further at tt, so the two changes trade
the same energy.

7 What remains
==============

The row stays missed, with 6.34 pJ at tt on the extracted column as the
best figure that holds the yield rule (attempt 7), and is listed on
signoff/pending. The SNB dummy strip of commit 40e0c2f, added for the
sense amplifier's offset, raised it to 6.37 pJ (read_access at tt in the
CI run on commit abb1fa7, Westor Datasheet, section 11). Against attempt 6 of the second revision, the block
split gives about 0.2 pJ to the deeper bitline swing, 1.2 pJ to the wider
decode path (predecoders, ACLK and RD_N gates, word-line drivers and the
address latches that drive the wider predecoder) and 0.16 pJ to the ISO
and SAE chain. With a full-height word line the cell
current at tt empties most of the falling bitline within a window of three
rise times (a bitline split near 1.75 V), so the swing can only come down
through a weaker read current. That needs a longer access channel in the
bitcell, traded against the write at fs_cold, with the cell and the column
redrawn and their DRC, LVS and yield rule run again. It is the next
attempt and is not made here. The sense nodes (about 0.05 pJ of room
inside the 15 mV offset limit) and the ISO, SAE and PCH_N lines were not
attempted, because together they cannot recover the 2.3 pJ over the
limit.

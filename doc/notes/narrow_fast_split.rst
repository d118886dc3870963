====================================
Narrow FAST split at the slow corner
====================================

1 Failure
=========

The column testbench under mismatch, with its word lines driven through the
devices of the macro's NOR driver at the macro's narrowest FAST pulse (about
268 ps at the half level and 1.11 V peak at ss_cold), failed 6 of 30 samples
at ss_cold (bench/column_mismatch.toml through signoff sim, 30 samples at
ss_cold and sf_cold, on commit 44fc73b). The sense-node split fell
under six offset sigmas (79.1 mV) in all six, to 50.3 mV at the least, and
four of them read a 0 as a 1. sf_cold passed with 231.5 mV at the least.

2 Cause
=======

At ss_cold the FAST word line never reaches VDDP. It peaks between about
1.07 and 1.31 V, and at that gate drive the read cell's current follows its
own mismatch closely. The split of the macro's own read spread with a sigma
of 79.2 mV about 288.4 mV over 30 samples (make wl-pulse-mismatch at
ss_cold, run again on commit 44fc73b), and with the narrowest pulse the column's spread of 55.5 mV about
131.3 mV puts one sample in five under the limit. The macro's own run passed
every sample, but it reads one cell a sample, and the weakest of 256 cells
lies near 2.8 sigmas down.

3 Fix
=====

None is made yet, because every fix widens the split at tt as well, and
read_energy at tt is already over its limit. In the design runs of the
reduced macro without mismatch of section 4, a NOR PMOS of 4.5 um in place
of 3 um raised the peak at ss_cold from 1.22 V to 1.47 V and the split from
305 mV to 469 mV, but the bitline split at tt grew from 555 mV to 1262 mV. A
6 um PMOS let the bitline at ss_cold fall by 1.5 V. A fix must shape the pulse
(a word line that reaches VDDP quickly and is cut sooner, or a tap that
stretches at the slow corner only) rather than widen it, and must then be
run through make wl-pulse-mismatch, the column under mismatch and
read_energy at tt. The run stays on signoff/pending with its figures.

4 Attempt 1: a stronger driver and a shorter window
===================================================

The first attempt tried to shape the pulse: a stronger NOR pull-up, so that
the word line reaches VDDP, with the FAST window shortened so that the tt
swing does not grow. Each variant was a copy of commit c7dd8c9 with its
schematics edited and its netlists rebuilt, run by `signoff sim
bench/wl_pulse_nominal.toml wl_pulse --corner CORNER` without mismatch
(reduced macro, extracted column 0). The NOR PMOS width is that of each of
its two series devices, and F0 and F1 are the two inverters of the FAST
window in sae_chain. The table gives the word-line peak, its width at half
the supply, the sense-node split and the bitline split.

+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| Variant | NOR PMOS  | F0, F1 L  | Predecoder  | tt (V, ps, mV, mV)           | ss_cold (V, ps, mV, mV)      |
+=========+===========+===========+=============+==============================+==============================+
| design  | 3 um      | 0.3, 0.3  | 2/1.5       | 1.38, 223, 478, 555          | 1.22, 324, 305, 338          |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| A       | 6 um      | 0.3, 0.3  | 2/1.5       | 1.74, 359, 681, 1646         | 1.59, 539, 498, 1526         |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| G       | 4.5 um    | 0.3, 0.3  | 2/1.5       | 1.63, 310, 648, 1262         | 1.47, 461, 469, 1092         |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| E       | 6 um      | 0.2, 0.2  | 2/1.5       | 1.56, 259, 577, 933          | 1.43, 410, 432, 894          |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| D       | 6 um      | 0.3, 0.15 | 2/1.5       | 1.32, 193, 395, 445          | 1.25, 334, 343, 424          |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| F       | 8 um      | 0.3, 0.15 | 2/1.5       | 1.22, 174, 317, 341          | 1.29, 371, 396, 575          |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| B       | 6 um      | 0.15, 0.15| 2/1.5       | 1.03, 103, 143, 143          | 1.18, 305, 260, 288          |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+
| C       | 6 um      | 0.15, 0.15| 3/2         | 0.91, 22, 61, 60             | 1.17, 273, 252, 262          |
+---------+-----------+-----------+-------------+------------------------------+------------------------------+

A stronger driver with the present window (A, G, E) lifts the peak at
ss_cold to 1.4 to 1.6 V, but the tt bitline swing grows by 0.4 to 1.1 V,
which adds roughly 0.3 to 0.9 pJ to a read energy that is already over its
limit. Shortening the window (D, F, B, C) brings the tt swing back down,
but the window then comes within a few gate delays of the path that carries
it (ACLK, the gated predecoder and the NOR), and the pulse turns into a
runt at the fast corners first. Variant F, which gave the best balance at
tt and ss_cold, gave a word line of 1.00 V peak and 27 ps at ff_hot and
0.92 V at sf_cold (split 185 and 204 mV, against 598 and 361 mV in the
design). No variant was kept, and the design is unchanged.

The FAST window is formed by gate delays, which scale by about 1.7 from tt
to ss_cold, while the cell current at a full word line falls by about 2.7,
so a window short enough for the tt energy leaves the slow corner with a
low, narrow word line. A window timed by a replica of the cell and bitline,
which tracks the cell current, is the usual way out. It changes the
architecture of sae_chain, so it must first be reviewed, and it is not
built.

5 Attempt 2: a FAST window timed by a cell-like replica
=======================================================

The second attempt kept the FAST tap and the NOR drivers and replaced the
window's delay inverters (XF0, XF1) with a stage whose timed edge is an NMOS
discharge made like the cell's read path. RCLK drives the gates of one to
four stacks, each an access device of 0.42 um over a pull-down of 0.84 um
with its gate on VDDP, and they discharge a node held high by a PMOS of
0.42 um on RCLK. The node is loaded by an NMOS gate capacitor (source, drain
and body on VSS) and drives XF1, which now restores the edge for XHF. Each
variant was a copy of commit ebd364b with sae_chain, wordline_driver and, for
the P, U and V variants, predecoder and control edited in the copy and the
netlists rebuilt. The design rows were run on commit ebd364b unchanged.
Every figure comes from `signoff sim bench/wl_pulse_nominal.toml wl_pulse
--corner CORNER` without mismatch (reduced macro, extracted column 0,
schematic periphery). Each run took 0.9 to 1.5 CPU-minutes.

The variants are listed below. Stack devices are L = 0.15 um unless given,
the capacitor is W/L in um, and XF1 is W(N)/W(P) at length L. The gated
predecoder column gives the NMOS width of its NAND3 and the ACLK NAND2
widths.

=======  ======  ==========  =============  ====================  ========  ===============
Variant  Stacks  Stack L um  Capacitor um   XF1 um                NOR PMOS  Predecoder, ACLK
=======  ======  ==========  =============  ====================  ========  ===============
design   none    none        none           XF0, XF1 0.42/0.42    3 um      2, 2/2
                                            at L 0.3
R1       4       0.15        4/1.8          0.42/0.84 at L 0.15   6 um      2, 2/2
R2       4       0.15        2/1.8          0.42/0.84 at L 0.15   6 um      2, 2/2
R3       4       0.15        1/0.5          0.42/0.84 at L 0.15   6 um      2, 2/2
R4       2       0.15        1/1            0.42/0.84 at L 0.15   6 um      2, 2/2
R5       2       0.15        1/1            0.42/0.84 at L 0.15   8 um      2, 2/2
R6       2       0.15        2/1            0.42/0.84 at L 0.15   6 um      2, 2/2
H1       2       0.15        1/1            0.42/0.84 at L 0.15   4.5 um    2, 2/2
Q1       2       0.5         0.5/0.5        0.42/0.84 at L 0.15   6 um      2, 2/2
Q2       1       0.5         0.5/0.5        0.42/0.84 at L 0.15   6 um      2, 2/2
T1       2       0.15        1/1            0.42/0.42 at L 0.3    6 um      2, 2/2
T2       2       0.15        0.5/0.5        0.42/0.42 at L 0.3    6 um      2, 2/2
P1       2       0.15        1/1            0.42/0.84 at L 0.15   6 um      3, 3/3
P2       2       0.15        0.5/0.5        0.42/0.84 at L 0.15   6 um      3, 3/3
P3       2       0.15        0.5/0.5        0.42/0.84 at L 0.15   4.5 um    3, 3/3
U1       4       0.15        0.5/0.5        0.42/0.42 at L 0.3    4.5 um    3, 3/3
V1       none    none        none           XF0, XF1 0.42/0.42    3 um      3, 3/3
                                            at L 0.3
V3       none    none        none           XF0 at L 0.3, XF1     3 um      3, 3/3
                                            at L 0.2
S1       2       0.15        0.5/0.5        0.42/0.84 at L 0.15   6 um      2, 2/2
S2       4       0.15        0.5/0.5        0.42/0.84 at L 0.15   6 um      2, 2/2
L1       2       0.15        0.5/0.5        0.42/0.84 at L 0.15   6 um      2, 2/2
L2       4       0.15        0.5/0.5        0.42/0.84 at L 0.15   6 um      2, 2/2
=======  ======  ==========  =============  ====================  ========  ===============

In S1 and S2 the access gates are driven not by RCLK but by an NMOS source
follower from VDDP (0.42 um, gate on RCLK), reset by an NMOS on the inverse
of RCLK, so the stack runs at about a threshold less gate drive. L1 and L2
use a low-threshold follower (nfet_01v8_lvt).

The figures are listed below. RD_N is the time that RD_N stays low in the
second FAST read, at half VDDP, read from the bench's waveforms. The other
columns are the bench's own figures, each the lesser of its two FAST reads:
word-line peak, word-line width at half VDDP, sense-node split at SAE 25%
and bitline split. A runt is a word line that never reaches half VDDP.

=======  =======  =======  ======  ========  ========  ==========  =======================
Variant  Corner   RD_N ps  Peak V  Width ps  Split mV  Bitline mV  Note
=======  =======  =======  ======  ========  ========  ==========  =======================
design   tt       308      1.38    223       478       555
design   ss_cold  485      1.22    324       305       338
design   ff_hot   226      1.47    164       598       707
design   sf_cold  444      1.07    237       361       483
R1       tt       338      1.79    398       708       1730
R1       ss_cold  507      1.62    571       505       1568
R2       tt       263      1.63    290       617       1190
R2       ss_cold  397      1.45    426       448       988
R3       tt       187      0.17    runt                            1 read error
R3       ss_cold  294      0.18    runt                            1 read error
R4       tt       231      1.42    218       486       611
R4       ss_cold  353      1.26    337       357       456
R4       ff_hot   172      1.37    135       493       548
R4       sf_cold  281      0.37    runt                            1 read error
R5       tt       231      1.40    219       469       589
R5       ss_cold  352      1.33    387       394       675
R5       ff_hot   172      1.24    114       394       418
R5       sf_cold  280      0.14    runt                            1 read error
R6       tt       277      1.67    313       638       1379
R6       sf_cold  324      1.12    270       378       724
H1       tt       232      1.28    178       350       376
H1       sf_cold  281      0.52    runt                            1 read error
Q1       tt       245      1.54    254       573       910
Q1       sf_cold  299      0.87    135       171       171
Q2       tt       293      1.71    337       663       1538
Q2       sf_cold  345      1.23    319       417       1145
T1       tt       334      1.78    394       705       1726
T1       sf_cold  464      1.58    493       485       1612
T2       tt       301      1.73    348       673       1602
T2       sf_cold  433      1.53    452       468       1608
P1       tt       232      1.68    318       633       1433
P1       ss_cold  360      1.51    474       459       1288
P1       ff_hot   172      1.80    245       737       1545
P1       sf_cold  290      1.22    323       411       1151
P2       tt       194      1.46    230       520       725
P2       ss_cold  309      1.36    382       405       696
P2       ff_hot   140      1.19    93        340       352
P2       sf_cold  254      0.52    runt                            1 read error
P3       tt       194      1.27    177       353       384
P3       sf_cold  254      0.62    runt                            1 read error
U1       tt       288      1.68    340       662       1479
U1       ss_cold  473      1.55    530       484       1436
U1       ff_hot   201      1.78    252       751       1540
U1       sf_cold  428      1.47    444       468       1599
V1       tt       312      1.49    280       592       876
V1       ss_cold  496      1.34    413       422       632
V1       ff_hot   229      1.60    210       699       1050
V1       sf_cold  455      1.19    329       420       1015
V3       tt       258      1.32    203       414       466
V3       ss_cold  405      1.15    296       231       249
V3       ff_hot   188      1.41    149       537       612
V3       sf_cold  366      1.01    208       312       386
S1       tt       457      1.84    524       777       1773
S1       ss_cold  3609                                             SAE late, bench stopped
S2       tt       427      1.83    495       764       1772
S2       ss_cold  3618                                             SAE late, bench stopped
L1       tt       359      1.80    422       724       1752
L1       ss_cold  2098     1.68    2156      651       1611
L2       tt       337      1.78    394       705       1723
L2       ss_cold  1959     1.68    2008      646       1611
=======  =======  =======  ======  ========  ========  ==========  =======================

No variant met the aim at all four corners, so none was run under mismatch
or through read_access, and the design is unchanged. The runs show three
things.

The replica does not stretch at sf_cold. Its own delay, taken as the step
from one capacitor size to the next, was 75 ps at tt and 110 ps at ss_cold
(R1 against R2) but 46 ps at tt and 43 ps at sf_cold (R4 against R6). At a
full gate drive the cell-like stack is only about 1.5 times slower at
ss_cold and no slower at sf_cold. The fall of about 2.7 given in section 4
for the cell current at a full word line is therefore not what the replica
shows, and most of the loss in the reads at ss_cold comes from the low word
line. Over the whole tap the RD_N window grew by 1.5 to 1.6 from tt to
ss_cold and by only 1.2 to 1.3 to sf_cold, against 1.44 for the present
L = 0.3 inverters. Keeping XF1 at 0.42/0.42 um and L = 0.3 um behind the
replica (T1, T2, U1) brought the stretch to sf_cold back to 1.39 to 1.49,
about the present design's, and it comes from that inverter, not from the
replica.

At sf_cold the window is lost in the word-line path. In R4 an RD_N window
of 281 ps at sf_cold left ACLK at a peak of 1.28 V and the gated predecoder
output at no lower than 0.33 V, and the word line peaked at 0.37 V, while
231 ps at tt gave a word line of 1.42 V. With the same replica and NOR, a
gated predecoder NMOS of 3 um and an ACLK NAND2 of 3/3 um (P1) lifted
sf_cold to 1.22 V and 411 mV, but the tt bitline split rose to 1433 mV.

The tt swing is steep in the window. With a 6 um NOR PMOS, an RD_N window
of 187 ps at tt gave a runt, 231 ps gave 611 mV and 277 ps gave 1379 mV,
because the word line is still rising when it is cut, so 10 ps of window
moves the tt bitline split by about 170 mV. With the tt window held near
230 ps for a bitline split near 555 mV, the sf_cold word line needs about
1.4 times that window to reach 1.1 V (R6) and about 2 times to come near
VDDP (T1), and no NMOS-timed stage stretched by more than 1.3 without the
L = 0.3 inverter. The source-follower variants (S1, S2, L1, L2) went the
other way: their window at ss_cold grew to 2 to 3.6 ns, set by the slow
tail of the follower rather than by the stack, and in S1 and S2 SAE did not
rise within the bench's window.

A window that tracks the FAST read at every corner must see the word-line
path itself (ACLK, the gated predecoder and the NOR at -40 C), for example a
replica word line driven like a real row, whose arrival ends the pulse. That
changes the architecture of sae_chain and the row decode, and it is not
built. A stronger gated predecoder and ACLK with the present window (V1,
V3) is no way out on its own: it speeds the path at every corner, and with
the window shortened to a tt bitline split of 466 mV (V3) it gave 231 mV
at ss_cold and 312 mV at sf_cold, less than the design.

6 A replica row, reviewed and not built
=======================================

A replica row whose bitline edge ends the FAST window was proposed next and
reviewed by hand before any build (Westor Design Review, section 6). The
path from the replica's trip to the word line's fall is not tracked and
alone lets a tt bitline fall by about 0.47 V, the replica's own lines cost
about 0.25 pJ a read, and an unqualified replica would cut writes at
sf_cold, so it was not built. The window remains as in the design, and the
column mismatch run stays on signoff/pending.

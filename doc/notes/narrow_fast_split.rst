====================================
Narrow FAST split at the slow corner
====================================

1 Failure
=========

The column testbench under mismatch, with its word lines driven through the
devices of the macro's NOR driver at the macro's narrowest FAST pulse (about
268 ps at the half level and 1.11 V peak at ss_cold), failed 6 of 30 samples
at ss_cold (make column-mismatch, commit a555cc0). The sense-node split fell
under six offset sigmas (79.1 mV) in all six, to 50.3 mV at the least, and
four of them read a 0 as a 1. sf_cold passed with 231.5 mV at the least.

2 Cause
=======

At ss_cold the FAST word line never reaches VDDP. It peaks between about
1.07 and 1.31 V, and at that gate drive the read cell's current follows its
own mismatch closely. The split of the macro's own read spread with a sigma
of 79.2 mV about 287.7 mV over 30 samples (make wl-pulse-mismatch, commit
458512b), and with the narrowest pulse the column's spread of 55.5 mV about
131.3 mV puts one sample in five under the limit. The macro's own run passed
every sample, but it reads one cell a sample, and the weakest of 256 cells
lies near 2.8 sigmas down.

3 Fix
=====

None is made yet, because every fix widens the split at tt as well, and
read_energy at tt is already over its limit. In design runs of the reduced
macro without mismatch (bench/wl_pulse.py through signoff sim on commit
458512b, with the driver's netlist edited in a copy), a word-line driver PMOS of 4 um in place of 3 um
raised the peak at ss_cold from 1.22 V to 1.41 V and the split from 305 mV
to 447 mV, but the bitline split at tt grew from 555 mV to 1045 mV. A 6 um
PMOS let the bitline at ss_cold fall by 1.5 V. A fix must shape the pulse
(a word line that reaches VDDP quickly and is cut sooner, or a tap that
stretches at the slow corner only) rather than widen it, and must then be
run through make wl-pulse-mismatch, make column-mismatch and read_energy at
tt. The run stays on signoff/pending with its figures.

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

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

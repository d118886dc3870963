======================================
Tap distance at the top of the array
======================================

1 Failure
=========

The first sign-off run of the drawn column failed DRC in Magic's full rules
with 24 markers of LU.3 (P-diffusion more than 15 um from an N-tap) and 46 of
LU.2 (N-diffusion more than 15 um from a P-tap), starting in the row of cell
0. The default Magic rule set, used while drawing, had shown no error.

2 Cause and fix
===============

The array had its substrate taps and its n-well tap only below cell 15, so
the upper rows were up to 27 um from a tap. A second VSS bar with two P-taps,
and an N-tap on the VDD line, is now placed above cell 0, so no cell is more
than half the array (13.6 um) from a tap. The drawing check now runs the
drc(full) style, and sign-off DRC passes.

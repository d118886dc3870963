==================================
Sense pair too small for the offset
==================================

1 Failure
=========

With the latch NMOS pair cut to 1.0 um over two fingers at 0.3 um length,
to lighten the sense nodes, sa_offset at tt under 30 fixed-seed samples gave
an offset sigma of 15.55 mV, over the 15 mV limit of the specification.

2 Cause and fix
===============

The offset is set mostly by the area of the NMOS pair, and 0.3 um2 was too
little beside the 0.21 um2 PMOS pair. The pair is back at 1.4 um over two
fingers (0.42 um2), which gives 11.78 mV in the same run (signoff sim of
sa_offset at tt, 30 samples), inside the 12 mV target of the sense
amplifier.

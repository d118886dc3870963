====================================
Read window lost in the decode path
====================================

1 Failure
=========

With the FAST tap at two minimum inverters, the energy split run at tt (make
energy-split) showed a read window of about 120 ps at RD_N, an ACLK pulse that
reached only 1.0 V, and no word line at all. Every read returned the previous
data.

2 Cause and fix
===============

The read window passes the ACLK NAND, the gated predecoder and the word-line
NOR, each with a rise and fall of 50 to 100 ps into its load, so a window of
three gate delays was eaten before it reached the word line. The window NAND
was widened to 1.5 um and the tap lengthened to two inverters of 0.2 um
channel. At tt the word line now reaches the rail for about 0.15 ns. The same
tap with four minimum inverters gave a 0.5 V bitline swing and 4.65 pJ, and two
minimum inverters gave 0.1 V and a split too small for the slow corner.

==================================
Word line held on by an odd tap
==================================

1 Failure
=========

With a FAST tap of three inverters, the energy split run at tt (make
energy-split) held the selected word line high for the whole high phase. Every
falling bitline ran down to about 0.6 V, and the raising read took 6.3 pJ.

2 Cause and fix
===============

The tap releases the word line through a NAND of the tap and MODE, which
needs a rising tap. Three inverters give a falling one, so the release never
came. The FAST chain must have an even number of stages. It is now two
inverters with a channel of 0.2 um, which sets the pulse between those of two
and four minimum stages.

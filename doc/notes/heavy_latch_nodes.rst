=====================================
Heavy sense and latch nodes in layout
=====================================

1 Failure
=========

The extraction of the first drawn column slice gave 6.3 fF and 5.9 fF of
wire on SN and SNB, 6.2 fF and 6.5 fF on the latch storage nodes (xol_x,
xol_xb), 5.2 fF and 4.2 fF on the sense-node inverter outputs and 4.5 fF on
SAE. The read energy and the access time at the fast corner both suffered,
and the sense nodes lagged their bitlines.

2 Cause and fix
===============

The output latch was drawn one device a row, and every net ran on its own
met2 track along the whole latch, about 34 um. SN and SNB ran the full length
of it, and SAE dropped from the tail down the same stack.

The latch is now drawn in five rows below the tail, with diffusion shared
where the netlist allows. The foot, QRST and cross-coupled input devices form
one strip under the VSS rail, the two sense-node inverters sit below it on
shared gates with their outputs rising straight to the input gates, and the
keeper pair and Q buffer share one NMOS and one PMOS row. SAE is a single
met1 line across the pitch, and the foot and tail gates reach it in poly.
The slice height fell from 76.2 um to 49.0 um.

The extracted wire capacitance of each net is listed in the table below.

======================  ===========  =========
Net                     Before (fF)  Now (fF)
======================  ===========  =========
SN, SNB                 6.3, 5.9     3.7, 3.3
xol_x, xol_xb           6.2, 6.5     1.9, 1.7
xol_reset, xol_set      5.2, 4.2     0.5, 0.5
xol_foot                2.4          0.6
SAE                     4.5          1.5
Q                       1.5          0.3
BL, BLB                 6.1, 6.2     6.1, 6.2
======================  ===========  =========

Most of what remains on SN and SNB is drawn inside the sense amplifier
(its li straps and the met2 link between the PMOS and NMOS halves), so a
further cut must come from that region.

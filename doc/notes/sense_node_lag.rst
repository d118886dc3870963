=================================
Sense nodes lagging the bitlines
=================================

1 Failure
=========

With 1 um isolation PMOS, the smoke run at tt showed a bitline split of
about 500 mV when ISO closed, but only about 60 mV between SN and SNB, with
SN still near the rail while BL had fallen by 0.7 V.

2 Cause and fix
===============

Each sense node carries about 20 fF (the cross-coupled gates, the output
latch inputs and wiring), and a 1 um pass gate gives it a time constant of
about 140 ps. A bitline falling at 4 mV/ps then leads its sense node by about
0.5 V. The pass gates were widened to 4 um over two fingers, and later set to 2 um with a lighter latch pair, which keeps the sense node light enough to follow. The split row
now takes the smaller of the bitline split at SAE and the sense-node split
just before the tail conducts, so that a lag of this kind shows in the row.

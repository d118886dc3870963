==============================
Input latch hold race at tt
==============================

1 Failure
=========

In the first read_access run at tt, the write of word 0 stored 0xFFFF. The
data pins change 0.1 ns after the clock source edge (about 0.12 ns after the
CLK pin crosses 50 %), and the latches captured the new data.

2 Cause and fix
===============

The latch gates G and GB drive 22 latches and about 15 fF of wire each, and
were driven by a 1.5 um NAND and a 1.5 um inverter, so the latches closed
about 0.2 ns after CLK. The NAND is now 4 um and the G inverter 3 um over two
fingers, and D reaches the transmission gate through three inverters instead
of one. The same run then wrote and read every word correctly.

The run at tt, 1.62 V and -40 C then failed in the same way on an address
that fell from 15 to 0, because the TG's PMOS had turned off and its NMOS
passes a rising level slowly. D now passes five inverters, so that the data
path is longer than the closing path of the latch. That run then read every
word correctly (access 1.78 ns), and so did read_access at every corner. The
hold itself has not been characterised.

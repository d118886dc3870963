==============================
Latched nets shorted to pins
==============================

1 Failure
=========

The first macro netlist named the latched address and data nets a0 to a3 and
d0 to d15, beside the pins A0 to A3 and D0 to D15. SPICE names are not case
sensitive, so every input latch had its input tied to its own output, and the
smoke run at tt could not find the latched nets.

2 Cause and fix
===============

Net names in spice/westor.spice differed from pin names only in case. The
latched nets are now la0 to la3 and ld0 to ld15 (with la0b and ld0b for the
complements), and no internal net of the macro repeats a pin name.

==================================
Fault patch left behind a redraw
==================================

1 Failure
=========

After the leaf schematics were redrawn with wires, a CI run held to two
cores ended SIGNOFF FAIL on the macro's fault check. The bitcell fault patch
could not be applied (1 of 1 hunk failed), because it still held the device
lines of the bitcell schematic as it was typed out before, so the fault was
never simulated.

2 Cause and fix
===============

The redraw kept every device and size but rewrote each line of the .sch
file, and the patch matches text, not devices. The patch was rebased on the
redrawn schematic with the same slip (drivers at 0.42 um, access devices at
0.84 um). On a patched copy the read SNM fell to 46.3 mV at ff_hot and
99.2 mV at sf_cold, as before. A change to a file that a fault patch
touches must be followed by a fault run before it is committed.

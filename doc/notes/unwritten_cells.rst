=====================================
Power-down current of unwritten cells
=====================================

1 Failure
=========

The first pd_current run at tt read 2534 uA with PD high, against the 1 uA
limit. Splitting the VDD pin by block showed 0.7 uA in the periphery wells,
the header and power_control, and the rest in the array.

2 Cause and fix
===============

The bench held PD high from the supply ramp on and never wrote the array.
Every cell of the schematic is exactly symmetric, so ngspice powered each one
up at its metastable point (q and qb near 0.79 V), where both inverters
conduct, about 10 uA a cell. A real cell falls to one side. The bench now
releases PD, writes the checkerboard into all 16 words, raises PD again and
averages the current over the last 100 ns, which gave 0.171 uA at tt.

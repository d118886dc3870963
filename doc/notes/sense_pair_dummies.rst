==============================
Sense-pair dummies left in LVS
==============================

1 Failure
=========

The first extraction of the drawn column failed LVS with 81 nfet_01v8 in the
layout against 80 in the schematic (parallel devices counted as one). SN
carried two extra source and drain terminals, and VSS an extra gate and body.

2 Cause and fix
===============

The NMOS pair is drawn as dummy, MN1, MN2, MN2, MN1, dummy in one strip, so
each dummy shares its inner diffusion with SN. The dummies had both diffusions
on SN but their gates on VSS, and LVS drops only a dummy whose terminals are
all on one net. The dummy gates now reach the SN strap above the strip, every
terminal of each dummy is on SN, and the column matches. The dummies stay in
the extracted netlist, so their gate and junction capacitance loads SN in
every simulation of the extracted column.

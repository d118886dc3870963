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
all on one net. The dummy gates were first tied to the SN strap above the
strip, so that every terminal of each dummy was on SN, and the column matched.

3 Later change
==============

Tied to SN, the dummies loaded SN alone with their gates and outer junctions,
and that imbalance read small splits of 0 as 1 (Reads of 0 Taken as 1). Each
dummy is now held off, its gate and outer diffusion on the VSS taps beside the
strip, and the sense amplifier schematic carries the two dummies (MD1, MD2)
with their drains on SN, so LVS matches them device for device.

===========================================
Systematic offset from the held-off dummies
===========================================

1 Failure
=========

``make crossings`` on commit 6da1fe3 gave the sense amplifier schematic a
systematic offset of 34 to 58 mV at all 13 crossing points, against 15 mV
for one sample and under 0.5 mV on commit 2355ae7 (Westor Range Crossings,
section 9).

2 Cause
=======

Since the pair dummies MD1 and MD2 were held off on VSS, the schematic
carries them with their drains on SN, so SN alone has two more drain
junctions and two gate overlaps. The sa_offset testbench at ss_cold without
mismatch on commit 229242f gave 37.6 mV as drawn, 20.0 mV with the dummies'
drain area and perimeter set to zero in a copy of the netlist, and
-0.02 mV with both dummies removed. The schematic counts the shared drain
diffusion twice, and the gate overlap on SN is real.

3 Fix
=====

Not made. The drawn column needs a matching load on SNB (a dummy of each
node at each end of the strip, or dummies whose gate overlap lands on both
nodes), with the schematic's drain areas matched to the layout, and then
its DRC, LVS and yield rule again. The offset sigma of the specification
(12.97 mV at ss_cold) and the yield rule, whose floor carries the drawn
column's lean of about 12 mV, are met meanwhile. The miss stands on
signoff/pending.

====================================
Model split above the macro's split
====================================

1 Failure
=========

With every parameter taken from block runs, the model bench (``signoff sim
signoff/westor.toml model``, one corner at a time) on the model and design
of commit 00e7ead put the model's FAST split 169 to 253 mV above the macro's
at tt, ss_cold and ff_hot. At ss_cold the model formed 623 mV where the
macro's bitline split at SAE was 408 mV and its sense-node split 384 mV.

2 Cause
=======

C_BL was the cell current over the bitline's slope in the first 100 mV of
the column's held read. The bitline falls there by several volts a
nanosecond, and the sense node lags it through the isolation gate by more
than 100 mV, so the slope counts the bitline alone. It gave 17 to 21 fF,
while a read discharges the bitline and its sense node together once the
sense node has caught up, about 24 to 26 fF.

3 Fix
=====

C_BL now comes from a pulsed read of the column with ISO open and SAE low.
The cell's charge (I_CELL times the effective pulse of that word line) is
divided by the drop that the bitline keeps once its sense node has settled
on it. A first pulse of 60 ps at full level failed at sf_cold, where it took
the bitline 0.8 V down, past the 0.63 V at which the isolation gates stop
passing, and the sense node was still 188 mV off its bitline 0.5 ns later
(the bench's check stopped the run). The pulse is now 30 ps at full level,
which leaves drops of 0.20 to 0.63 V below each corner's ceiling, and the
sense node is within 2 mV of its bitline 1 ns after the word line falls.
The agreement that follows is in Westor Model, section 3.

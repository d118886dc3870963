======================================
Model bench blind at the fast corner
======================================

1 Failure
=========

The first model bench took the latch resolve time where the falling sense
node crossed half of VDDP. At ff_hot the periphery run found no crossing,
because the sense node of the one-cell column was already at 0.986 V, under
the 0.99 V half level, when SAE rose, and the bench exited with an error.
The same model then missed the self-test bench's address-decoder fault: it
decoded the row and reached the cells in one time step, so the fault forced
on the row came too late to act.

2 Cause and fix
===============

At ff_hot the falling sense node had passed half of VDDP before SAE
reached its own half level, so the crossing lay outside the window. The
resolve time is now taken
at a quarter of VDDP in both the column and the periphery runs, and the
model bench met its row at all five corners. The model now decodes the row
at the clock edge and reaches the cells when the word line rises, a
T_CLK_WL later, as the macro does, and a pin rule broken in between still
leaves Q unknown.

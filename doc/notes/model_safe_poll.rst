=====================================
Model bench stopped by a slow SAFE Q
=====================================

1 Failure
=========

The CI run held to two cores on commit c07286b ended SIGNOFF FAIL on the
macro, with every row met or pending but model_agreement unmeasured at
ss_cold: the model bench counted one error there, so run.py gave no figure.

2 Cause
=======

The model bench polled Q only up to the falling edge of CLK, half of the
7 ns period after the read edge. With the full-height FAST window and the
longer SAFE ISO extension, the model's SAFE read at ss_cold takes 3.75 ns,
so Q held the word only after the bench had stopped looking. The FAST read
(3.02 ns) and the other corners were inside the half period. The macro's
own SAFE reads at ss_cold were correct in the checkerboard, which samples
Q before the next rising edge.

3 Fix
=====

The bench now polls Q until just before the next rising edge, the time by
which the datasheet promises the data. With the parameters of the failed
run at ss_cold the bench gave a SAFE access of 3.753 ns and no error.

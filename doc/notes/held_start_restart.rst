=====================================
Self-test restart under a held start
=====================================

1 Failure
=========

With start held high, the self-test began a new test at the edge where its
last read was compared. busy had fallen one edge before, and the restart
cleared done and fail at that same edge, so done never rose and a fault seen
only by the last read was lost. The bist bench pulsed start for one cycle
and could not show it. Its held-start case, with bit 0 of word 15 losing a
1 after 40 cycles, gave done 0 after 400 cycles and 1 wrong verdict when
the bench of commit 0c8a655 was run in Icarus on the logic of commit
2c133f5.

2 Cause and fix
===============

A test started on the level of start whenever busy was low, and busy fell
with the last access, one edge ahead of the last compare. busy now falls
with done, after the last compare, and a test starts only on a start that
has been low at an edge since the previous test began (or since reset).
done, fail and fail_addr are kept until the next test starts. The
held-start case then gave done 1, fail 1 and fail_addr 15, unchanged over 40
further cycles of held start, in ``make bist`` on commit 0c8a655 (0 wrong
verdicts). The planted fault bist_held_start_restarts brings the restart
back.

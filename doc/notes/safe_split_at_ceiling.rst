=========================================
SAFE split short of FAST's by 100 mV
=========================================

1 Failure
=========

Westor Architecture, section 4, asks for a SAFE sense-node split at least
100 mV above the FAST one at ss_cold, sf_cold and fs_cold, up to the
isolation gates' ceiling. With the full-height FAST word line the SAFE
split is only 40 to 59 mV above the FAST one. The figures are read_access's
node_split_fast_mv and node_split_safe_mv (macro, extracted column,
schematic periphery, 1.62 V and -40 C), in mV:

==============================  ========  ========  ========  ========  ========  ========
Design                          ss FAST   ss SAFE   sf FAST   sf SAFE   fs FAST   fs SAFE
==============================  ========  ========  ========  ========  ========  ========
commit 7ea7209, one ISO delay   565.9     607.1     520.9     561.2     not run   not run
commit d27d201, ISO per tap     574.8     633.3     527.8     586.1     719.1     777.8
==============================  ========  ========  ========  ========  ========  ========

The first row is ``signoff sim signoff/westor.toml read_access --corner
ss_cold,sf_cold`` on commit 7ea7209, on the column slice drawn before
commit 2c133f5 (a stale build). The second is ``--corner ss_cold``,
``--corner sf_cold,fs_hot`` (fs_hot's run at -40 C is fs_cold) on commit
d27d201 with the slice of that commit, which leaves the FAST split about
9 mV higher than the stale slice did.

2 Cause
=======

The FAST window must be at least three times the word line's 10-90% rise at
the slow corners (Westor Architecture, section 4). With the 20 um NOR
pull-up that rise is 114 to 118 ps at ss_cold and sf_cold, so the window is
383 to 521 ps wide at half VDDP, and the FAST bitline falls by 1.5 V or
more before the word line falls. The sense node follows it through the
isolation PMOS until that device stops passing, so the FAST sense-node
split already sits at the isolation ceiling when ISO closes. Closing ISO
sooner in FAST reads does not lower it: ISO two stages earlier after the
word-line release moved the FAST split by only 5 mV in a copy of commit 7ea7209 with the new ISO path (read_access
at ss_cold and sf_cold, -40 C, same stale slice), and closing ISO before
the word line falls is not allowed (Westor Architecture, section 3). The
SAFE sense node only creeps on toward the same ceiling: six more gated
inverters on the SAFE ISO path, about 300 ps at ss_cold, added 18 mV in
that copy.

3 Fix
=====

Partial. ISO is now timed per tap (commit 5a58124): FAST closes two stages
after the word-line release, SAFE after a further gated extension of six
inverters, which is idle in FAST reads. The SAFE margin is now 58 to 59 mV
at ss_cold, sf_cold and fs_cold, against 40 to 41 mV with one ISO delay. A margin of 100 mV needs a FAST split at least 100 mV under the
ceiling, which a full-height word line with a window of three rise times
does not leave at these corners, or an isolation gate with a higher
ceiling (sense_amp, outside this change). Both splits are far above the
yield rule's need, and the item stands on signoff/pending.

=========================================
SAFE split short of FAST's by 100 mV
=========================================

1 Failure
=========

Westor Architecture, section 4, asks for a SAFE sense-node split at least
100 mV above the FAST one at ss_cold, sf_cold and fs_cold, up to the
isolation gates' ceiling. With the full-height FAST word line the SAFE
split is only 41 to 73 mV above FAST's. The figures are read_access's
node_split_fast_mv and node_split_safe_mv (macro, extracted column,
schematic periphery, 1.62 V and -40 C):

==============================  ========  ========  ========  ========  ========  ========
Design                          ss FAST   ss SAFE   sf FAST   sf SAFE   fs FAST   fs SAFE
==============================  ========  ========  ========  ========  ========  ========
commit 8ed96c8, one ISO delay   565.9     607.1     520.9     561.2     not run   not run
commit debc05d, ISO per tap     560.2     625.1     516.3     579.0     698.7     771.4
==============================  ========  ========  ========  ========  ========  ========

The first row is ``signoff sim signoff/westor.toml read_access --corner
ss_cold,sf_cold`` on commit 8ed96c8. The second is the same bench with
``--corner ss_cold,sf_cold,fs_hot --at temp=-40`` on a copy whose netlists
equal those of commit debc05d (fs_hot at -40 C is fs_cold). All figures in
mV.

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
word-line release (commit debc05d against 8ed96c8) moved the FAST split by
only 5 mV, and closing ISO before the word line falls is not allowed
(Westor Architecture, section 3). The SAFE sense node only creeps on toward
the same ceiling: six more gated inverters on the SAFE ISO path, about
300 ps at ss_cold, added 18 mV.

3 Fix
=====

Partial. ISO is now timed per tap (commit debc05d): FAST closes two stages
after the word-line release, SAFE after a further gated extension of six
inverters, which is idle in FAST reads. This raised the SAFE margin from
41 to 65 mV at ss_cold and from 40 to 63 mV at sf_cold, and fs_cold gives
73 mV. A margin of 100 mV needs a FAST split at least 100 mV under the
ceiling, which a full-height word line with a window of three rise times
does not leave at these corners, or an isolation gate with a higher
ceiling (sense_amp, outside this change). Both splits are far above the
yield rule's need, and the item stands on signoff/pending.

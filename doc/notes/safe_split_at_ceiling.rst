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
at ss_cold, sf_cold and fs_cold, against 40 to 41 mV with one ISO delay.
A margin of 100 mV needs a FAST split at least 100 mV under the ceiling,
which a full-height word line with a window of three rise times does not
leave at these corners. The weaker, later and low-threshold isolation gates
of section 4 did not reach it either (section 5). Both splits are far above
the yield rule's need, and the item stands on signoff/pending.

4 Attempts
==========

Three structures were tried on copies of commit 84ae266, each with
read_access on the macro with the extracted column and the schematic
periphery. The copies were not checked by DRC or LVS and none was kept. The
isolation gates and the SAFE ISO extension were changed as listed, and the
table gives the FAST and SAFE sense-node splits at SAE in mV at 1.62 V and
-40 C (ss_cold and sf_cold from ``signoff sim signoff/westor.toml
read_access --corner ss_cold``, ``--corner sf_cold``, fs_cold from
``signoff sim bench/crossings/macro.toml read_access --corner
fs_cold_1v62``).

=================================  ============  ============  ============  ======
Isolation gate, SAFE ISO stages    ss_cold       sf_cold       fs_cold       Gap
=================================  ============  ============  ============  ======
0.6/0.15, 6 (as built)             574.8/633.3   527.8/586.1   719.1/777.8   58
0.42/0.15, 6                       528.6/595.4   not run       not run       67
0.42/0.25, 6                       429.7/502.1   not run       not run       72
0.6/0.30, 6                        412.4/471.6   not run       not run       59
0.42/0.20, 12                      470.7/554.2   not run       not run       83
0.6/0.15, 16                       574.9/652.8   not run       not run       78
0.42/0.15, 16                      528.6/617.1   not run       not run       89
0.42/0.25, 16                      429.4/523.4   not run       not run       94
0.42/0.30, 16                      406.5/498.6   328.5/422.1   477.1/590.2   92
low-threshold 0.6/0.35, 6          810.2/858.3   748.1/797.4   917.7/1023.0  48
=================================  ============  ============  ============  ======

The first row repeats section 1 (commit d27d201). The gap column is the
smallest SAFE-minus-FAST split of the corners run.
Three more copies (0.42/0.35 in both threshold flavours and low-threshold
0.6/0.5) read wrong at their first read, with the sense node held near
0.07 V while precharge was on and its bitline short of VDDP. The same gate
at 0.6/0.35 read correctly. ``signoff run signoff/column.toml --only
lvs,drc`` on the normal-threshold 0.42/0.35 copy found metal1, metal2 and
diffusion spacing errors in the sense amplifier near the SNB contact,
which the longer gate moves inward, so that copy carries a drawing fault
and says nothing of the circuit. The other two were not
checked.

5 Analysis
==========

Once its bitline is near VSS, the falling sense node discharges through the
isolation PMOS with its gate on VSS, and its distance from the ceiling
falls roughly as the inverse of the time since the bitline fell. The gap
between the modes is therefore about that distance at the FAST ISO edge
less the distance at the SAFE one. A weaker gate widens the gap only by
leaving the FAST node further from the ceiling, so the FAST split falls by
about 170 mV at ss_cold and 200 mV at sf_cold before the gap reaches 93 mV.
The yield rule, not run on these copies, would likely carry that loss
since the SNB dummy strip (its smallest margin is 434.0 mV on commit
f9e42f2, Westor Column Under Mismatch, section 7), but with six SAFE stages the gap grows only from 58
to 72 mV. A later SAFE ISO edge is bounded by the cycle. With 16 stages
SAE rose 3.45 ns after CLK at ss_cold, against a high phase of 3.5 ns at the
7 ns cycle, and in the checkerboard of the CI run on commit c07286b the SAFE
Q already crosses 3.9 to 4.2 ns after CLK at ss_cold with 6 stages. A
low-threshold gate lowers the ceiling by about 0.2 V, and the FAST node then
follows its bitline just as closely, so the gap shrinks. A low-threshold
gate weak enough to leave the FAST node well above its ceiling would need a
gate of about 0.6 um by 0.6 um by estimate, four times today's ISO gate
capacitance (about 0.2 pJ more per read at tt), and a redrawn pair to make
room for it. The 100 mV gap is out of reach within the 7 ns cycle with
these gates, and the item stays on signoff/pending with the best figure of
the built design.

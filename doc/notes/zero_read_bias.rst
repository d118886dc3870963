=======================
Reads of 0 Taken as 1
=======================

1 Failure
=========

Under mismatch at ss_cold, with the narrow FAST word line of the second
revision, the drawn column read a stored 0 as a 1 in four of 30 samples
(samples 1, 8, 17 and 20 of bench/column_mismatch.toml through signoff sim
on commit 44fc73b). The reads that went wrong had sense-node splits of 68.1
to 78.3 mV, all in the right direction, while reads of 1 with splits down
to 50.3 mV came out correct. The offset sigma at ss_cold is about 13 mV, so a split of 70 mV is
more than five sigmas and should never be lost.

The nominal slice shows the same bias without mismatch. Its window was
shortened step by step at ss_cold (`signoff sim bench/column_mismatch.toml
column --corner ss_cold --samples 0 --at wl_pulse=...`) on commit 2c133f5
with the sense-amplifier schematic and column layout of commit 44fc73b put
back, that is with the old dummies. Every read of 0 went wrong at a split of
74.7 mV (0.43 ns) and below, and read correctly from 85.5 mV (0.435 ns).
Every read of 1 was correct down to a split of 4.9 mV (0.38 ns).

2 Cause
=======

The sense pair is drawn with a dummy NMOS at each end of its strip. To pass
LVS the dummies were tied with every terminal on SN (Sense-pair dummies left
in LVS), so SN alone carried their gates and outer junctions. In the
extraction SN had 3.69 fF of its own wire and devices against 3.30 fF on
SNB. When SAE fires, the heavier SN falls more slowly than SNB, which is the
same as an offset of some 80 mV toward reading a 1. A read of 0 needs SN
above SNB, so it lost every split below that offset. With the two dummies
deleted from a copy of the extracted netlist, the same slice read 0
correctly at a split of 21 mV.

3 Fix
=====

Each dummy is held off, its gate and outer diffusion on the VSS taps beside
the strip, and the schematic carries the two dummies with their drains on SN
so that LVS still matches device for device. Both sense nodes now see a
similar load. The same sweep on commit 2c133f5 with the held-off dummies
reads 0 correctly from a split of 27.0 mV (0.41 ns) and wrongly at 13.0 mV
(0.40 ns), and reads 1 correctly down to 11.6 mV (0.30 ns, where the word
line is a runt). About 12 mV of lean toward 1 remains. The dummies' drains and gate
overlaps still load SN alone, and the sense amplifier schematic, which
carries them, shows a systematic offset of 34 to 58 mV at the range
crossings (Westor Range Crossings, section 9). That lean is measured on the
drawn column by the floor of the yield rule, and a symmetric load on SNB is
the fix that remains. The column passed `signoff run signoff/column.toml` on
that commit, and the smallest split that reads correctly at each slow corner
is now the floor of the yield rule (Westor Column Under Mismatch).

The symmetric load came with commit 40e0c2f, two more held-off dummies on
SNB at the pair's finger size. On that design the slice at ss_cold reads 0
correctly from a split of -2.2 mV and wrongly at -8.3 mV, and the floors of
reads of 0 in the yield rule fell to 0.0 to 13.6 mV (Systematic offset from
the held-off dummies).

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

SNB now carries a load that matches the one on SN. Two held-off dummies,
MD3 and MD4, at the pair's finger size (0.7/0.3) are drawn right of the
tail in a strip that grows out of the tail's right VSS diffusion:

::

    tail VSS | MD3 | SNB | MD4 | VSS

The SNB region sits under the SNB line, so its via stack lands on the
contacts without a jog. The dummy gates join on a poly bar under the strip
and tie to the tail's VSS drop, and the outer VSS node joins the right pair
dummy's drop to the substrate tap. The column keeps its 5.11 by 49.04 um
outline. The schematic carries MD3 and MD4 with D=SNB and G=S=B=VSS, so SN
and SNB see the same devices. On commit 40e0c2f ``signoff run
signoff/column.toml`` passes DRC, LVS, PEX and the column row, and ``make
test`` passes.

A first strip on commit 17751a6 sat 0.28 um further right and reached the
SNB line through a met1 jog. That jog left SNB with 0.28 fF more wire than
SN, and a read of 0 then came out correct from a split of -12.3 mV (wrong
at -15.2 mV), a lean toward 0, so the strip was moved.

The runs below compare commit 84ae266, before the fix, with commit 40e0c2f.
The sa_offset rows are from the schematic at ss_cold (``signoff sim
signoff/westor.toml sa_offset --corner ss_cold``, with --samples 0 or 30).
The column rows are from the extracted slice, alone, through ``signoff sim
signoff/column.toml column --corner ss_cold`` for the full window and
``signoff sim bench/column_mismatch.toml column --corner ss_cold --samples 0
--at wl_pulse=...`` for the shortened windows, without mismatch. The
capacitance rows come from ``signoff extract signoff/column.toml column``.

+-----------------------------------------+-----------------+-----------------+
| Figure                                  | 84ae266         | 40e0c2f         |
+=========================================+=================+=================+
| sa_offset, one sample                   | 37.6 mV         | -0.02 mV        |
+-----------------------------------------+-----------------+-----------------+
| sa_offset, 30 samples, mean             | 43.50 mV        | 5.85 mV         |
+-----------------------------------------+-----------------+-----------------+
| sa_offset, 30 samples, sigma            | 13.06 mV        | 13.15 mV        |
+-----------------------------------------+-----------------+-----------------+
| column split, read of 1 (0.45 ns)       | 632.6 mV        | 624.2 mV        |
+-----------------------------------------+-----------------+-----------------+
| column split, read of 0 (0.45 ns)       | 591.1 mV        | 585.7 mV        |
+-----------------------------------------+-----------------+-----------------+
| split of a read of 0, last wrong        | 23.2 mV         | -8.3 mV         |
+-----------------------------------------+-----------------+-----------------+
| split of a read of 0, first correct     | 35.1 mV         | -2.2 mV         |
+-----------------------------------------+-----------------+-----------------+
| SN, SNB drain junction area             | 0.560, 0.364    | 0.560, 0.560    |
|                                         | um2             | um2             |
+-----------------------------------------+-----------------+-----------------+
| SN, SNB drain junction perimeter        | 5.68, 3.72 um   | 5.68, 5.68 um   |
+-----------------------------------------+-----------------+-----------------+
| SN, SNB wire capacitance                | 3.33, 3.32 fF   | 3.33, 3.51 fF   |
+-----------------------------------------+-----------------+-----------------+

The shortened windows stepped the PA_N low time by 0.5 ps, from 0.2255 to
0.2295 ns on commit 84ae266 and from 0.2225 to 0.226 ns on commit 40e0c2f.
Reads of 1 were correct at every window on both commits. With a window too
short to open the cell (0.15 and 0.2 ns), the sense nodes still part toward
1, by 11.8 mV on commit 84ae266 and by 19.3 mV on commit 40e0c2f. Where that
split comes from has not been traced.

The 13 range crossings of Westor Range Crossings, section 9, were run again
for sa_offset alone on commit 40e0c2f (``signoff sim bench/crossings/macro.toml
sa_offset``, one sample each) and gave -0.37 to 0.17 mV, against 34 to 58 mV
before and 15 mV for one sample.

``make yield-rule`` on commit f9e42f2, which holds the design of commit
40e0c2f, took 39 minutes on two cores. Every one of the 90 column samples
read and wrote correctly, and the rule holds at ss_cold, sf_cold and
fs_cold. The floors of reads of 0 fell to 0.0, 13.6 and 9.8 mV, from 151.8,
214.2 and 201.1 mV on commit d27d201 (Westor Column Under Mismatch, section
7), and the smallest margin rose from 236.4 to 434.0 mV (sf_cold, reads of
0). Reads of 1 saw no failure, with floors of 18.9 to 19.7 mV.

SNB still carries 0.18 fF more wire than SN, mostly its own contact column
and via stack, and the slice now reads a 0 from a split a few millivolts
toward 1. That remainder sits well inside the offset sigma and is not
trimmed.

=====================================================
Full-height FAST word line: swallowed and stretched
=====================================================

1 Failure
=========

Two sizings met on the way to a word line that reaches 95% of VDDP with a
10-90% rise under a third of the FAST window failed. Each was a copy of
commit 9a1463d with the netlists of wordline_driver, predecoder, control and
sae_chain edited, run by ``signoff sim bench/wl_pulse_nominal.toml wl_pulse
--corner CORNER`` without mismatch (reduced macro, extracted column 0,
schematic periphery). Rise and width below are read from the bench's
waveforms of WL15, at 10-90% and at 50% of VDDP.

* A 16 um NOR pull-up (4 um pull-down), a gated predecoder NAND3 of
  6/6 um and an ACLK NAND2 of 6/6 um behind the old 1.5/1 um RD_N NAND3,
  with both FAST window inverters at L = 0.15 um: the word line never rose
  at tt (peak 0.014 of VDDP) or ff_hot, and the read of a 1 failed
  (read_errors 1), while ss_cold gave a full 290 ps pulse.
* The same NOR at 16 um with the predecoder at 8/4 um and ACLK at 6/12 um:
  the RD_N window of 344 ps at tt came out as a 462 ps word line, and the
  bitline split at tt reached 1760 mV.

2 Cause
=======

In the first, the 1.5/1 um RD_N NAND3 drove the 12 um ACLK gate, so RD_N
fell only to 0.23 V in a V-shaped pulse of about 200 ps at tt, and ACLK
peaked at 1.16 V: the pulse died in the path that carries it. In the
second, the 4 um predecoder PMOS raised PA_N slowly into four NOR gates of
20 um of gate each, so the word line fell late and every window stretched
by about 120 ps.

3 Fix
=====

Every stage of the path is sized for sharp edges both ways: RD_N NAND3
6/6 um, ACLK NAND2 10/12 um, gated predecoder NAND3 8/10 um, NOR 20 um
pull-up and 4 um pull-down. With the FAST window inverters at L = 0.15 um
the word line rose from 10 to 90% of VDDP in 123 ps at sf_cold with a
384 ps pulse (a third is 128 ps), and peaked at 1.06 of VDDP.

4 Read energy of the full-height design
=======================================

read_access at tt on commit 2d004a9 (macro, extracted column, schematic
periphery) gave 6.34 pJ for the read that raises every Q bit (mean 5.48 pJ
over the four FAST reads), against 4.49 pJ for the second revision. At tt
the FAST word line is 333 ps wide at half VDDP and the falling bitline
splits by about 1.75 V, against 0.56 V before, which accounts for about
0.5 pJ at 0.44 pJ a volt (Westor Architecture, section 5). The rest, about
1.3 pJ, is the decode path sized for the fast rise: PA_N carries four NOR
inputs of 24 um of gate, ACLK four gated predecoder gates of 18 um, and the
gated predecoder's own drains. No energy split by block was run on this
design.

Since the bitline is near its full swing already, a longer window costs
little more bitline energy, while every micrometre of the decode path costs
on every read. The next attempt is therefore a lighter decode path (a NOR
pull-up near 12 um with a gated predecoder and ACLK of about half the
present widths) with the window widened until the rise is again under a
third of it at sf_cold, checked against the 3.5 ns stretch row at ss_cold,
where the present design reads in 3.25 ns.

5 Figures per corner
====================

read_access on commit d27d201 (``signoff sim signoff/westor.toml
read_access --corner CORNER``; macro, extracted column of that commit,
schematic periphery). Height is wl_peak_fast, the lowest FAST word-line
height while the NOR pulls up, as a fraction of VDDP; each corner runs at
its own supply and temperature and at 1.62 V at -40 and 125 C, and the
table gives the worst of the three.

=========  ======  =========  ==========  ===========  ============
Corner     Height  Access ns  FAST split  SAFE split   Energy pJ
                              mV          mV           (own corner)
=========  ======  =========  ==========  ===========  ============
tt         0.991   2.547      622.0       688.2        6.34
ss_cold    0.994   3.243      574.8       633.3        4.88
sf_cold    0.984   2.703      527.8       586.1        4.73
fs_hot     0.995   2.635      719.1       777.8        5.84
ff_hot     0.980   2.082      674.8       739.2        9.33
=========  ======  =========  ==========  ===========  ============

The splits are those of the worst of the three runs (at -40 C), and the
energy is that of the corner's own run (tt at 1.80 V and 27 C). access_fast
stays under its 3.5 ns stretch row at ss_cold (3.24 ns against 3.15 ns
before). In every FAST read ISO closed at least 108 ps after the word line
had fallen to 10% of VDDP (ff_hot, read from the waveforms), and SAE rose
at least 287 ps after ISO. Each corner's three runs took 7 to 9 minutes of
CPU when run one at a time (150 to 190 s a run), against about 7 a corner
before with the 80 ns deck; the 110 ns deck with its two SAFE reads was not
trimmed. The checkerboard at ss_cold read every bit in both modes and both
wakes (wake_read 13.76 ns, wake current 2.60 mA, VDDP 1.607 V in a FAST
read), and the setup bench at tt met every row (setup 0.987 ns, hold
0.092 ns, no wrong bit). pd_current at tt gave 0.330 uA against the 1 uA
limit (0.137 uA in the CI run on commit b8488cb), and model_agreement gave
3.0% at tt and 2.5% at ss_cold, all on commit d27d201.

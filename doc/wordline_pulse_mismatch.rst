=======================================
Westor Word-Line Pulse Under Mismatch
=======================================

1 Circuit
=========

In a FAST read the FAST tap of sae_chain ends the read window on RD_N, the
control block forms ACLK from it, the gated predecoder pulls PA_N low for the
selected group of four rows, and the NOR word-line driver of the selected row
raises its word line for as long as PA_N stays low. Since the third revision
of the architecture the word line must reach 95% of VDDP before it falls, in
every sample, so the run below checks the height and the width of that pulse
and the split it leaves, and it gives the window from which the column
testbench takes its word line, ISO and SAE (Westor Architecture, section 5).

The testbench runs this path under mismatch on a reduced macro. It is
spice/westor.spice with every leaf in place (input latches, control,
sae_chain, both predecoders, all 16 word-line drivers, header, power control
and the estimated row wires) and the following change to the array.

+----------------------+--------------------------------------------------------+
| Part                 | In the reduced macro                                   |
+======================+========================================================+
| Column 0             | The column slice extracted from its drawn layout       |
|                      | (capacitance only), whole                              |
+----------------------+--------------------------------------------------------+
| Columns 1 to 15      | One cell on WL15 with the column's precharge, write    |
|                      | driver, sense amplifier and output latch, and the      |
|                      | extracted column's capacitance on WL15, PCH_N, WCLK,   |
|                      | ISO, SAE, QRST, Q, SN, SNB, D and DB lumped to ground  |
|                      | (the one-cell column of the model bench)               |
+----------------------+--------------------------------------------------------+

WL15 therefore carries 16 cells and 16 shares of the drawn word-line wire, as
in the macro, and ISO, SAE, PCH_N and WCLK carry 16 columns of gates and
wire. The reduction drops the other 15 rows of cells from columns 1 to 15,
so their bitlines carry one cell and no extracted bitline wire, and it
drops the coupling between lines, which the lumped loads put to ground.
Bit 0 is the only bit read on a full bitline, so the split is taken there,
and only the path of row 15 is run. The supply, pin drivers and Q loads are
those of every macro bench.

The testbench powers up with PD high, releases PD at 3 ns, writes 0xFFFF to
word 15, reads it in FAST mode, writes 0x0000 and reads it again, at a 7 ns
period with the inputs switching at the hold time. Each read gives the
figures below.

+------------------+------+----------------------------------------------------+
| Figure           | Unit | Meaning                                            |
+==================+======+====================================================+
| wl_peak_v        | V    | Lowest peak of WL15 over the two reads             |
+------------------+------+----------------------------------------------------+
| wl_peak_frac     |      | Lowest height of WL15 as a fraction of VDDP, taken |
|                  |      | while its NOR pulls up: from the fall of PA_N to   |
|                  |      | the moment it turns up again, before the rising    |
|                  |      | PA_N kicks the line above VDDP through the NOR's   |
|                  |      | gate-drain capacitance                             |
+------------------+------+----------------------------------------------------+
| wl_width_ps      | ps   | Narrowest WL15 pulse at half the supply, 0 for a   |
|                  |      | pulse that never reaches it                        |
+------------------+------+----------------------------------------------------+
| split_mv         | mV   | Smallest sense-node split of bit 0 at 25% of SAE,  |
|                  |      | negative when of the wrong sign                    |
+------------------+------+----------------------------------------------------+
| bitline_split_mv | mV   | Smallest bitline split of bit 0 as ISO closes      |
+------------------+------+----------------------------------------------------+
| read_errors      | bits | Reads whose Q0 was wrong 0.5 ns before the next    |
|                  |      | edge                                               |
+------------------+------+----------------------------------------------------+

The rows ask for no read error, a height of at least 0.95 of VDDP, a peak
above half the supply and a split of at least six offset sigmas (79.1 mV
from the 13.18 mV of sa_offset at tt, 30 samples, schematic). The 10-90%
rise of WL15, the time from the rise of PA_N to ISO and from ISO to SAE
(all at 50%) were read from each sample's waveforms (wl_pulse.txt) by
linear interpolation in a short script kept outside the project; the bench
itself does not print them.

2 Conditions
============

The run is ``make wl-pulse-mismatch``: bench/wl_pulse.py through signoff
with 30 fixed-seed mismatch samples at ss_cold, sf_cold and fs_cold (each
1.62 V, -40 C), three at once, with the periphery on its schematics and
column 0 and the lumped loads from the extracted slice. The design is that
of commit 2d004a9 (word-line driver, gated predecoder, ACLK, sae_chain).
The figures below come from three runs of that command on this design:

* ``signoff sim bench/wl_pulse_mismatch.toml wl_pulse -j 3``, the make
  target's own command, for all 90 samples (34.5 minutes of wall time,
  about 1.1 CPU-minutes a sample). Its build folder still held the column
  slice drawn before commit 2c133f5 (both sense-pair dummies on SN), so it
  stands only as a cross-check: it gave the same pulses as the runs below
  within 1 ps in the mean.
* ``--corner ss_cold -j 3`` and ``--corner sf_cold,fs_cold -j 3`` again on
  the slice of commit 2c133f5 and later, which give every figure below.
  Against the stale slice, ss_cold gave the same pulse (mean 532.2 against
  532.1 ps, sigma 36.4 ps in both) and a sense-node split 14 mV higher
  (mean 576.8 against 562.3 mV).

The height was taken again from every sample's waveforms with
measure/wl_pulse.py of commit 2d004a9, because the bench's own figure
changed during the first run from the plain peak to the height while the
NOR pulls up; the later runs printed it themselves.

3 Results
=========

Every sample read both words correctly, and every word line reached full
height. The summary over the 30 samples of each corner is given below;
heights are fractions of VDDP.

+----------+--------+---------------+------------------+-----------------+----------+-------------------+------------------+---------------+
| Corner   | Read   | Lowest height | Narrowest pulse  | Pulse mean,     | Slowest  | Smallest split    | Split mean,      | Smallest      |
|          | errors | (of VDDP)     |                  | sigma           | rise     |                   | sigma            | bitline split |
+==========+========+===============+==================+=================+==========+===================+==================+===============+
| ss_cold  | 0      | 0.993 (s11)   | 461 ps (s11)     | 532.2, 36.4 ps  | 121 ps   | 543.3 mV (s16)    | 576.8, 18.6 mV   | 1480 mV       |
+----------+--------+---------------+------------------+-----------------+----------+-------------------+------------------+---------------+
| sf_cold  | 0      | 0.983 (s20)   | 344 ps (s24)     | 388.2, 21.9 ps  | 124 ps   | 494.0 mV (s16)    | 529.3, 18.0 mV   | 1555 mV       |
+----------+--------+---------------+------------------+-----------------+----------+-------------------+------------------+---------------+
| fs_cold  | 0      | 0.994 (s24)   | 395 ps (s11)     | 466.3, 36.1 ps  | 99 ps    | 680.0 mV (s11)    | 717.7, 18.6 mV   | 1295 mV       |
+----------+--------+---------------+------------------+-----------------+----------+-------------------+------------------+---------------+

The figures of every sample are listed below, each the worse of the two
reads.

+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| Sample | ss_cold | ss_cold  | ss_cold  | sf_cold | sf_cold  | sf_cold  | fs_cold | fs_cold  | fs_cold  |
|        | height  | width ps | split mV | height  | width ps | split mV | height  | width ps | split mV |
+========+=========+==========+==========+=========+==========+==========+=========+==========+==========+
| 1      | 0.996   | 530      | 601.4    | 0.991   | 392      | 553.5    | 0.999   | 458      | 734.2    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 2      | 0.997   | 561      | 574.5    | 0.993   | 404      | 525.0    | 0.998   | 496      | 718.6    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 3      | 0.995   | 519      | 564.3    | 0.989   | 380      | 518.8    | 0.996   | 456      | 706.1    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 4      | 0.997   | 573      | 578.7    | 0.992   | 416      | 528.2    | 0.998   | 505      | 726.7    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 5      | 0.995   | 508      | 590.3    | 0.990   | 383      | 542.7    | 0.996   | 437      | 728.0    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 6      | 0.994   | 488      | 600.2    | 0.987   | 359      | 553.2    | 0.995   | 424      | 733.0    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 7      | 0.997   | 577      | 594.8    | 0.994   | 418      | 545.5    | 0.998   | 507      | 733.3    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 8      | 0.995   | 530      | 582.9    | 0.991   | 391      | 535.5    | 0.996   | 460      | 724.6    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 9      | 0.998   | 598      | 585.7    | 0.993   | 426      | 534.8    | 0.999   | 531      | 734.5    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 10     | 0.994   | 493      | 577.5    | 0.988   | 362      | 532.9    | 0.996   | 427      | 711.5    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 11     | 0.993   | 461      | 544.0    | 0.984   | 350      | 499.4    | 0.996   | 395      | 680.0    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 12     | 0.995   | 526      | 575.6    | 0.988   | 377      | 528.5    | 0.997   | 466      | 716.3    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 13     | 0.996   | 537      | 591.5    | 0.990   | 391      | 542.4    | 0.996   | 469      | 737.8    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 14     | 0.994   | 495      | 572.0    | 0.987   | 362      | 526.9    | 0.997   | 433      | 712.7    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 15     | 0.996   | 502      | 584.8    | 0.990   | 371      | 539.3    | 0.996   | 437      | 719.7    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 16     | 0.995   | 531      | 543.3    | 0.989   | 381      | 494.0    | 0.997   | 467      | 690.5    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 17     | 0.995   | 522      | 578.4    | 0.989   | 390      | 530.0    | 0.996   | 454      | 724.1    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 18     | 0.997   | 570      | 596.9    | 0.991   | 411      | 548.5    | 0.998   | 504      | 739.6    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 19     | 0.998   | 584      | 604.3    | 0.993   | 417      | 554.8    | 0.998   | 520      | 749.6    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 20     | 0.996   | 480      | 556.2    | 0.983   | 359      | 511.3    | 0.996   | 413      | 694.0    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 21     | 0.995   | 537      | 554.2    | 0.990   | 388      | 505.3    | 0.997   | 476      | 705.3    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 22     | 0.995   | 524      | 545.7    | 0.989   | 382      | 498.2    | 0.996   | 460      | 687.1    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 23     | 0.998   | 599      | 570.1    | 0.993   | 425      | 520.5    | 0.999   | 532      | 719.6    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 24     | 0.993   | 465      | 560.4    | 0.984   | 344      | 520.2    | 0.994   | 401      | 688.0    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 25     | 0.995   | 516      | 555.3    | 0.991   | 380      | 509.1    | 0.996   | 452      | 695.8    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 26     | 0.997   | 551      | 561.3    | 0.992   | 399      | 513.2    | 0.997   | 486      | 706.2    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 27     | 0.997   | 553      | 611.3    | 0.991   | 397      | 561.4    | 0.998   | 489      | 750.4    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 28     | 0.995   | 528      | 570.2    | 0.993   | 384      | 522.1    | 0.996   | 462      | 711.5    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 29     | 0.996   | 545      | 584.9    | 0.991   | 397      | 535.7    | 0.997   | 480      | 723.7    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+
| 30     | 0.997   | 561      | 592.1    | 0.991   | 410      | 547.0    | 0.998   | 493      | 728.9    |
+--------+---------+----------+----------+---------+----------+----------+---------+----------+----------+

The word line rises from 10 to 90% of VDDP in about 120 ps at ss_cold and
sf_cold and 97 ps at fs_cold, within a few picoseconds from sample to
sample, while the pulse spreads with a sigma of 22 to 36 ps, set by the
gates of the window. The bitline falls by 1.3 to 1.6 V before the word line
falls, so the sense-node split sits near the isolation gates' ceiling at
every corner, with a sigma of 18 to 19 mV.

4 Window for the column testbench
=================================

The whole macro shares one tap and one predecoder, so the column testbench
takes the macro's FAST window 3.1 sigmas narrow (Westor Architecture,
section 5), at ss_cold, the corner of its read timing. The run gave:

+--------------------------------+-----------+-----------+--------------------+
| Interval (50% points)          | Mean ps   | Sigma ps  | 3.1 sigmas short   |
+================================+===========+===========+====================+
| WL15 pulse at half VDDP        | 532.2     | 36.4      | 419 ps             |
+--------------------------------+-----------+-----------+--------------------+
| PA_N rise to ISO               | 474.8     | 22.8      | 404 ps             |
+--------------------------------+-----------+-----------+--------------------+
| ISO to SAE                     | 597.6     | 26.1      | 517 ps             |
+--------------------------------+-----------+-----------+--------------------+

bench/column.sp drives PA_N through sky130_fd_sc_hd__buf_16 for edges like
those of the 8/10 um gated predecoder, and sets wl_pulse = 0.45 ns (416 ps
at WL0 at ss_cold without mismatch, read from the column testbench's
wl_pulse_ps), iso_delay = 0.43 ns (about 403 ps from the PA_N rise to ISO
at the column's ports) and sae_delay = 0.51 ns (about 514 ps from ISO to
SAE). Taking the other intervals short as well gives the sense nodes less
time to settle and the latch less time after ISO, so both err to the safe
side. At sf_cold the runs give a pulse of 388.2 ps with a sigma
of 21.9 ps (320 ps at 3.1 sigmas), and at fs_cold 466.3 ps and 36.1 ps
(355 ps); the column testbench does not take those.

5 Earlier window
================

The second revision's window, with a 3 um NOR pull-up and the window
inverters at L = 0.3 um, was run the same way at ss_cold and sf_cold. At
ss_cold it was run again on commit 44fc73b (``signoff sim
bench/wl_pulse_mismatch.toml wl_pulse --corner ss_cold -j 2``, 16.7
minutes of wall time and 32.6 CPU-minutes). Every sample read correctly,
but the word line peaked at only 1.110 V at the least, 267 ps wide, and the
split spread with a sigma of 79.2 mV about 288.4 mV, down to 128.2 mV in
sample 11, because at that gate drive the cell current
follows the access device's own threshold. The column testbench at the
narrowest of those pulses lost 6 of 30 samples at ss_cold (Westor Column
Under Mismatch), which led to the full-height word line of the third
revision.

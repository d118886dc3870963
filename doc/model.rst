===================
Westor Model
===================

1 Design
========

The real-number model (model/westor.sv) computes a read as the sum of its
stages: the CLK pin to word line delay, the word-line pulse of the chosen tap,
the delay from the word line falling to SAE, the latch resolve time at the
split, and the output delay. The split is the bitline slope (cell current over
bitline capacitance) times the effective word-line pulse, clipped at the
largest split that the isolation gates pass. The effective pulse weights the
word line at each moment by the cell current at that level, so a word line
that never reaches VDDP counts for less than its width. A read whose split is
under six offset sigmas returns X, as does any access that breaks a pin rule
of the datasheet (section 6), and a write cut by such a rule before its word
line rises leaves its word unknown. Read and write energies are sums of
block energies.

2 Parameters
============

The model bench (`model` in signoff/westor.toml, model/run.py) makes its
parameters at each corner from three block runs and checks the model against a
fourth run on transistors. The runs are listed below.

+-------------------+---------------------------------------------+----------------------------------------+
| Run               | Circuit                                     | Parameters                             |
+===================+=============================================+========================================+
| model_slope       | Extracted column, held word line            | Slope, used to choose the next pulses  |
+-------------------+---------------------------------------------+----------------------------------------+
| model_column      | Extracted column, two timed reads, a held   | I_CELL, C_BL, SPLIT_CLIP, TAU_RESOLVE, |
|                   | read, and a second column on bitline        | cell current against word-line level,  |
|                   | sources                                     | column and Q energies                  |
+-------------------+---------------------------------------------+----------------------------------------+
| model_periphery   | Macro periphery on one-cell columns that    | T_CLK_WL, pulses, T_WL_SAE, T_RESOLVE, |
|                   | carry the extracted column's line           | T_OUT, T_WAKE, periphery energies      |
|                   | capacitance                                 |                                        |
+-------------------+---------------------------------------------+----------------------------------------+
| model_read        | Whole macro with the extracted column, one  | Transistor access, split and energy    |
|                   | write and one FAST read of 0xFFFF           |                                        |
+-------------------+---------------------------------------------+----------------------------------------+

3 Agreement
===========

The table gives the figures of `signoff sim signoff/westor.toml model` at
the five corners, with the out folders build/model_check (tt and ff_hot)
and build/model_check3 (ss_cold, sf_cold and fs_hot). The model figures
come from the model, and the transistor figures from the macro with the
extracted column in all 16 columns and the other leaf cells on the
schematic. The largest access error is 5.8% at fs_hot, against the 15%
limit.

+---------+--------------+-------------+-------+------------+------------+------------+-------------+
| Corner  | Model access | Transistors | Error | Model      | Transistor | Model read | Transistor  |
|         | (ns)         | (ns)        | (%)   | split (mV) | split (mV) | (pJ)       | read (pJ)   |
+=========+==============+=============+=======+============+============+============+=============+
| tt      | 1.814        | 1.873       | 3.1   | 602        | 572        | 3.95       | 4.17        |
+---------+--------------+-------------+-------+------------+------------+------------+-------------+
| ss_cold | 2.913        | 2.986       | 2.4   | 475        | 373        | 3.14       | 3.21        |
+---------+--------------+-------------+-------+------------+------------+------------+-------------+
| ff_hot  | 1.362        | 1.417       | 3.9   | 785        | 677        | 5.33       | 5.87        |
+---------+--------------+-------------+-------+------------+------------+------------+-------------+
| sf_cold | 2.552        | 2.578       | 1.0   | 508        | 423        | 3.06       | 3.14        |
+---------+--------------+-------------+-------+------------+------------+------------+-------------+
| fs_hot  | 2.208        | 2.343       | 5.8   | 700        | 491        | 3.59       | 3.82        |
+---------+--------------+-------------+-------+------------+------------+------------+-------------+

The model's split is the sense-node split at SAE before clipping losses, and
it runs 30 to 210 mV above the transistors' figure, which is the smaller of
the bitline split at SAE and the sense-node split at the tail. The
transistor read here follows a write and a reset of Q, in a 7 ns cycle, so its
energy is not the read_energy row of the read_access bench. The resolve time
is taken where the falling sense node crosses a quarter of VDDP. The first
runs took it at half of VDDP, and at ff_hot the bench failed, because the
common-mode dip had already taken the sense node of the one-cell column
below half of VDD when SAE rose. Each corner takes about 2 to 3 CPU-minutes.

4 Limits of the model
=====================

The offset sigma is the specification's 15 mV limit, because the model bench
runs no mismatch. Leakage between accesses is left out of the energies. The
latch time constant is fitted from two reads of the column, and the resolve
time itself comes from the periphery run, where the latch sees the macro's
own SAE edge.

The model's split runs 30 to 210 mV above the transistors' figure (section
3), because the lag of the isolation gates is not taken off it. The X
threshold of six offset sigmas is therefore optimistic by the same amount,
and a read that the model resolves can still be closer to the offset on
transistors.

The wake time T_WAKE is taken at the first wake after power-on, which
follows the datasheet's rule of 10 ns with PD high after VDD has reached its
level. Before the rule, PD was released 1.2 ns after VDD, QRST glitched low
at sf_cold (Reset glitch at the first wake), and the model took 0.78 ns in
place of the 6.25 ns release at that corner.

5 Planted circuit fault
=======================

The fault sense_pair_minimum_length leaves the sense amplifier's
cross-coupled NMOS pair at the PDK's minimum length (1.4/0.15 in place of
1.4/0.3). The fault check applies it to a copy and expects sa_offset_sigma
to fail. On a patched copy of the design, `signoff sim signoff/westor.toml
sa_offset` gave an offset sigma of 25.6 mV at tt and 24.7 to 26.8 mV at the
other four corners, against the 15 mV limit, on the schematic. The model
bench at tt on the same copy gave a resolve time T_RESOLVE of 0.108 ns
against 0.123 ns on the clean design, so the slip moves a parameter of the
model as well. The model's FAST access moved by only 7 ps (1.807 against
1.814 ns), because the resolve time is a small part of the read.

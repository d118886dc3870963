=============
Westor Model
=============

1 Design
========

The real-number model (model/westor.sv) computes a read as the sum of its
stages: the CLK pin to word line delay, the word-line pulse of the chosen tap,
the delay from the word line falling to SAE, the latch resolve time at the
split, and the output delay. The split is the bitline slope (cell current over
bitline capacitance) times the effective word-line pulse, clipped at the
largest split that the isolation gates pass. The effective pulse weights the
word line at each moment by the cell current at that level, so a word line
that never reaches VDDP counts for less than its width. Read and write
energies are sums of block energies.

A read whose split is under six offset sigmas returns X. Any access that
breaks a pin rule of the datasheet (section 6) returns X as well, and a write
cut by such a rule leaves every word that it may have addressed unknown. The
rules are the following.

+-----------------------------+--------------------------------------------------+
| Rule                        | Model response                                   |
+=============================+==================================================+
| EN, WE or A changes less    | Q is X, and an access that may have been a write |
| than the quoted setup       | leaves both the old and the new word unknown     |
| before CLK rises            |                                                  |
+-----------------------------+--------------------------------------------------+
| D changes less than the     | The written word is unknown                      |
| setup before a write edge   |                                                  |
+-----------------------------+--------------------------------------------------+
| An input changes less than  | As for setup, for the access of that edge        |
| the quoted hold after CLK   |                                                  |
| rises                       |                                                  |
+-----------------------------+--------------------------------------------------+
| CLK goes to X (or rises     | Whatever that edge can take is unknown: Q in a   |
| from X)                     | read, the addressed word in a write              |
+-----------------------------+--------------------------------------------------+
| MODE or PD changes after an | Q is X                                           |
| edge that took EN high      |                                                  |
+-----------------------------+--------------------------------------------------+
| An enabled edge inside the  | Q is X, and a write leaves its word unknown      |
| wake time or in power-down  |                                                  |
+-----------------------------+--------------------------------------------------+

The model has no default parameter. Every parameter is set for one corner by
model/run.py from the block runs of section 2, and a parameter that no run
gave stops the model's elaboration with an error. The offset sigma is the
specification's limit of sa_offset_sigma, and the setup and hold are the
quoted ones of setup_applied and hold_applied.

2 Block runs
============

The model bench (``model`` in signoff/westor.toml, model/run.py) makes the
parameters at each corner from five block runs. Each run holds one block
alone, built from the cell netlists, with its next stage as its load, so a
change of a leaf (the word-line driver or the tap chain, for example) reaches
the parameters without a change of the bench. Line loads are the wire
capacitance of the extracted column, summed line by line from its netlist.
The macro read of section 3 is used only for the comparison and sets no
parameter. The runs are listed below.

+--------------+--------------------------------------+-----------------------------------+--------------------------------+
| Run          | Block and stimulus                   | Load                              | Parameters                     |
+==============+======================================+===================================+================================+
| model_column | Extracted column, written with 0 and | Q with sky130_fd_sc_hd__inv_2 and | I_CELL, C_BL, SPLIT_CLIP,      |
|              | 1, read with a word-line pulse 30 ps | 20 fF                             | E_COLUMN_WRITE, and the cell   |
|              | at full level and with a held word   |                                   | current against word-line      |
|              | line, ISO open and SAE low. A second |                                   | level                          |
|              | extracted column with its bitlines   |                                   |                                |
|              | on sources and its word line ramped  |                                   |                                |
|              | over 1.2 ns                          |                                   |                                |
+--------------+--------------------------------------+-----------------------------------+--------------------------------+
| model_tap    | sae_chain, a FAST and a SAFE read,   | The clock gate of a control block | T_RCLK_RD, T_TAP_FAST,         |
|              | RCLK and MODE through                | on RD_N, and 16 sense amplifiers  | T_TAP_SAFE, T_RD_SAE_FAST,     |
|              | sky130_fd_sc_hd__buf_2               | and output latches with the ISO   | T_RD_SAE_SAFE, E_TAP_FAST,     |
|              |                                      | and SAE lines                     | E_TAP_SAFE                     |
+--------------+--------------------------------------+-----------------------------------+--------------------------------+
| model_decode | Input latches, control, predecoders  | sae_chain on RCLK, a row of 16    | T_CLK_RCLK, T_RD_WL_RISE,      |
|              | and the 16 NOR word-line drivers. A  | cells on its word line, 16        | T_RD_WL_FALL,                  |
|              | write, a FAST and a SAFE read, CLK   | precharge and write-driver gates  | T_PULSE_EFF_FAST,              |
|              | through sky130_fd_sc_hd__clkbuf_4,   | on PCH_N and WCLK, and the row    | T_PULSE_EFF_SAFE,              |
|              | RD_N from the model_tap waveforms    | wires                             | E_DECODE_FAST, E_DECODE_SAFE,  |
|              |                                      |                                   | E_DECODE_WRITE                 |
+--------------+--------------------------------------+-----------------------------------+--------------------------------+
| model_sense  | sense_amp and output_latch, three    | Q with sky130_fd_sc_hd__inv_2 and | T_RESOLVE, SPLIT_REF,          |
|              | reads of 1 (the model's FAST split   | 20 fF, and the SN, SNB and Q      | TAU_RESOLVE, T_OUT,            |
|              | raising Q, the same with Q high, and | lines                             | E_SENSE_LATCH, E_Q             |
|              | half the split), bitlines from       |                                   |                                |
|              | sources, ISO and SAE from the        |                                   |                                |
|              | model_tap waveforms                  |                                   |                                |
+--------------+--------------------------------------+-----------------------------------+--------------------------------+
| model_power  | header and power_control, PD through | QRST on 16 output latches, the EN | T_WAKE                         |
|              | sky130_fd_sc_hd__buf_2 released 10   | latch and its line                |                                |
|              | ns after the VDD ramp                |                                   |                                |
+--------------+--------------------------------------+-----------------------------------+--------------------------------+
| model_read   | Whole macro with the extracted       | The Q loads of the Westor         | Comparison only: access,       |
|              | column in all 16 columns, one write  | Architecture, section 6           | split and read energy          |
|              | and one FAST read of 0xFFFF          |                                   |                                |
+--------------+--------------------------------------+-----------------------------------+--------------------------------+

C_BL is the charge that the cell passes in the pulsed read (I_CELL times the
effective pulse of that word line) over the drop that the bitline keeps once
its sense node has settled on it, 1 ns after the word line falls. It is
therefore the bitline with its sense node, as a read discharges it. The first
slope of a held read counts the bitline alone, because the sense node lags
behind its isolation gate there (Model split above the macro's split).

SPLIT_CLIP is the largest sense-node split of the held read, where the
isolation gates stop passing, and the model clips its split there. The latch
resolve time is taken where the falling sense node crosses a quarter of
VDDP (Model bench blind at the fast corner). TAU_RESOLVE comes from the
resolve times at the full and the halved split. The sense run's split is the
model's own FAST split at that corner, so the latch is timed at the model's
operating point.

3 Agreement
===========

The table gives the figures of ``signoff sim signoff/westor.toml model
--corner CORNER`` at each of the five corners, run one corner at a time on
commit 4693aca, with the out folders build/model_final_CORNER. The model
figures come from the real-number model with the parameters of the block runs
of that corner. The macro figures come from the macro with the extracted
column in all 16 columns and the other leaf cells on the schematic. Both
errors are signed, model minus macro, and the access error is given as a
share of the macro's access.

+---------+------------+------------+---------+------------+------------+---------+-----------+-----------+
| Corner  | Model      | Macro      | Access  | Model      | Macro      | Split   | Model     | Macro     |
|         | access     | access     | error   | split (mV) | split (mV) | error   | read (pJ) | read (pJ) |
|         | (ns)       | (ns)       | (%)     |            |            | (mV)    |           |           |
+=========+============+============+=========+============+============+=========+===========+===========+
| tt      | 1.802      | 1.877      | -3.98   | 707        | 581        | +126    | 4.05      | 4.17      |
+---------+------------+------------+---------+------------+------------+---------+-----------+-----------+
| ss_cold | 2.873      | 2.977      | -3.48   | 449        | 384        | +64     | 3.10      | 3.20      |
+---------+------------+------------+---------+------------+------------+---------+-----------+-----------+
| ff_hot  | 1.345      | 1.419      | -5.20   | 888        | 682        | +207    | 5.69      | 5.88      |
+---------+------------+------------+---------+------------+------------+---------+-----------+-----------+
| sf_cold | 2.524      | 2.579      | -2.13   | 630        | 430        | +200    | 3.09      | 3.14      |
+---------+------------+------------+---------+------------+------------+---------+-----------+-----------+
| fs_hot  | 2.190      | 2.347      | -6.69   | 507        | 500        | +7      | 3.60      | 3.83      |
+---------+------------+------------+---------+------------+------------+---------+-----------+-----------+

The largest access error is -6.69% at fs_hot, against the 15% limit of
model_agreement, and the model is faster than the macro at every corner. The
table below splits the FAST read at SAE and at the last falling sense
node's quarter level, from the bench's figures model_clk_sae_ns,
model_sae_sense_ns and model_sense_q_ns and the macro's figures of the same
names that begin with transistor.

+---------+---------------------+---------------------+---------------------+
| Corner  | CLK to SAE (ns),    | SAE to sense node   | Sense node to Q     |
|         | model / macro       | (ns), model / macro | (ns), model / macro |
+=========+=====================+=====================+=====================+
| tt      | 1.328 / 1.344       | 0.125 / 0.133       | 0.348 / 0.399       |
+---------+---------------------+---------------------+---------------------+
| ss_cold | 2.066 / 2.076       | 0.249 / 0.280       | 0.559 / 0.621       |
+---------+---------------------+---------------------+---------------------+
| ff_hot  | 1.019 / 1.038       | 0.067 / 0.074       | 0.259 / 0.307       |
+---------+---------------------+---------------------+---------------------+
| sf_cold | 1.859 / 1.870       | 0.159 / 0.155       | 0.507 / 0.554       |
+---------+---------------------+---------------------+---------------------+
| fs_hot  | 1.564 / 1.600       | 0.203 / 0.234       | 0.422 / 0.513       |
+---------+---------------------+---------------------+---------------------+

The clock, decode and tap chain runs give SAE within 10 to 36 ps of the
macro, and most of the error lies in the output latch and Q buffer, which
are 47 to 91 ps slower in the macro. The sense run holds the schematic
output latch with the extracted line capacitance of SN, SNB and Q on a VDDP
fed through 0.5 ohm, while the macro's column carries the extracted
capacitance inside the latch and buffer, and its 16 Q buffers switch
together on the header. Which of these accounts for the difference was not
run.

The model's split is the bitline split that the cell current forms, clipped
at SPLIT_CLIP (at sf_cold the FAST split sits at that ceiling, 630 mV). The
macro's figure is the smaller of the bitline split at SAE and the
sense-node split as the tail turns on. The bitline splits of the macro
(transistor_bitline_split_mv) are 657, 408, 824, 608 and 532 mV at the five
corners in the order of the table, so the model's bitline split is within -25 to +64 mV of the macro's,
and the rest of the split error is the sense node lagging its bitline
through the isolation gate, 24 to 178 mV, which the model does not take off.

The macro's read follows a write and a reset of Q in a 7 ns cycle, so its
energy is not the read_energy row of the read_access bench. The model bench
took 9.6 CPU-minutes over the five corners (1.8 to 2.1 a corner, timed
around each ``signoff sim``), of which the macro read takes 61 to 78 s and
the decode run 28 to 31 s a corner.

4 Limits of the model
=====================

The offset sigma is the specification's 15 mV limit, because the model bench
runs no mismatch. Leakage between accesses is left out of the energies.

The model's split runs above the macro's by the figures of section 3,
because the lag of the sense node behind its bitline is not taken off. The X
threshold of six offset sigmas is therefore optimistic by the same amount,
and a read that the model resolves can be closer to the offset on
transistors.

The bitline term of the read energy counts C_BL, which holds the sense
node, at the modelled split, while the sense run also counts the restore of
the sense node that the latch has taken to VSS. The sense node's share of
the split is therefore counted twice. With the 10.7 fF sense node of the
Westor Architecture (section 5) that is about 16 x 10.7 fF x 1.8 V x 0.71 V,
or 0.22 pJ, at tt.

The wake time T_WAKE is taken at the first wake after power-on, which
follows the datasheet's rule of 10 ns with PD high after VDD has reached its
level.

5 Planted circuit fault
=======================

The fault sense_pair_minimum_length leaves the sense amplifier's
cross-coupled NMOS pair at the PDK's minimum length (1.4/0.15 in place of
1.4/0.3). The fault check applies it to a copy and expects sa_offset_sigma
to fail. On a patched copy of the design, ``signoff sim signoff/westor.toml
sa_offset`` gave an offset sigma of 25.6 mV at tt and 24.7 to 26.8 mV at the
other four corners, against the 15 mV limit, on the schematic.

The model bench at tt on the same patch, applied to a copy of commit 7cb6208,
gave a resolve time T_RESOLVE of 0.113 ns against 0.125 ns on the clean
design, because the model takes it from the sense amplifier run, which holds
the schematic sense_amp. The slip therefore moves a parameter of the model.
The model's FAST access moved by 7 ps (1.795 against 1.802 ns), because the
resolve time is a small part of the read, and the macro's access did not
move, because the macro's sense amplifiers come from the drawn column.

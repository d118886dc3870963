=======================================
Westor Word-Line Pulse Under Mismatch
=======================================

1 Circuit
=========

In a FAST read the FAST tap of sae_chain ends the read window on RD_N, the
control block forms ACLK from it, the gated predecoder pulls PA_N low for the
selected group of four rows, and the NOR word-line driver of the selected row
raises its word line for as long as PA_N stays low. At ss_cold the word line
never reaches VDDP in that time. In one run of the testbench below without
mismatch (``signoff sim bench/wl_pulse_mismatch.toml wl_pulse --corner
ss_cold --samples 0``) it rose for about 0.3 ns, fell again from 1.215 V and
was 324 ps wide at the half level, so a slow stage anywhere on that path
lowers the peak and narrows the pulse, and the split falls with it.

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

The split is judged against six sigmas of the sense amplifier's offset. The
last sign-off run gave an offset sigma of 13.18 mV (sa_offset at tt, 30
samples, schematic), so the limit is 79.1 mV. The word-line peak is judged
against half of the 1.62 V supply.

2 Conditions
============

The run is ``make wl-pulse-mismatch``, which runs bench/wl_pulse.py through
signoff with 30 fixed-seed mismatch samples at ss_cold (1.62 V, -40 C) and at
sf_cold (1.62 V, -40 C), three at once, and writes under
build/wl_pulse_mismatch. Every figure here comes from one run on commit
458512b with a clean working tree, with the periphery on its schematics and
column 0 and the lumped loads from the extracted slice. The run took 27.0
minutes of wall time and 79.2 CPU-minutes, over the 60 CPU-minutes aimed at.
One sample alone took about 1.0 CPU-minute at ss_cold, and with three runs
at once each took about 1.3.

3 Results
=========

Every sample read both words correctly, and no word-line pulse was swallowed.
The summary over the 30 samples of each corner is given below.

+---------+-------------+-------------------+--------------------+----------------------+---------------------+
| Corner  | read_errors | Lowest peak       | Narrowest pulse    | Smallest split       | Split mean and      |
|         |             |                   |                    |                      | sigma               |
+=========+=============+===================+====================+======================+=====================+
| ss_cold | 0           | 1.112 V (mean     | 268 ps (mean       | 128.5 mV (sample 11) | 287.7 mV, 79.2 mV   |
|         |             | 1.224 V)          | 331 ps)            |                      |                     |
+---------+-------------+-------------------+--------------------+----------------------+---------------------+
| sf_cold | 0           | 0.995 V (mean     | 197 ps (mean       | 226.2 mV (sample 2)  | 340.9 mV, 54.4 mV   |
|         |             | 1.070 V)          | 242 ps)            |                      |                     |
+---------+-------------+-------------------+--------------------+----------------------+---------------------+

The smallest split, 128.5 mV in ss_cold sample 11, is 1.6 times the limit of
79.1 mV and above the 100 mV row of the specification. The same sample gave
the lowest peak and the narrowest pulse at both corners, since the seeds are
shared between corners. The smallest bitline split as ISO closed was
125.5 mV at ss_cold and 236.9 mV at sf_cold. The figures of every sample
are listed below, each the worse of the two reads.

+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| Sample | ss_cold peak | ss_cold width | ss_cold split | sf_cold peak | sf_cold width | sf_cold split |
|        | V            | ps            | mV            | V            | ps            | mV            |
+========+==============+===============+===============+==============+===============+===============+
| 1      | 1.228        | 328           | 381.2         | 1.090        | 251           | 405.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 2      | 1.217        | 328           | 170.6         | 1.052        | 234           | 226.2         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 3      | 1.200        | 308           | 364.6         | 1.054        | 223           | 394.8         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 4      | 1.269        | 353           | 259.8         | 1.108        | 264           | 316.3         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 5      | 1.236        | 335           | 227.6         | 1.093        | 254           | 311.9         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 6      | 1.172        | 308           | 199.3         | 1.031        | 224           | 296.1         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 7      | 1.276        | 368           | 274.7         | 1.120        | 274           | 363.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 8      | 1.233        | 342           | 272.6         | 1.081        | 259           | 335.2         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 9      | 1.312        | 386           | 426.1         | 1.146        | 292           | 426.0         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 10     | 1.201        | 311           | 388.2         | 1.055        | 226           | 395.2         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 11     | 1.112        | 268           | 128.5         | 0.995        | 197           | 238.3         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 12     | 1.216        | 325           | 229.1         | 1.055        | 232           | 297.2         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 13     | 1.240        | 333           | 286.1         | 1.079        | 245           | 338.7         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 14     | 1.193        | 326           | 409.5         | 1.043        | 232           | 399.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 15     | 1.217        | 330           | 299.1         | 1.071        | 246           | 357.1         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 16     | 1.243        | 344           | 284.0         | 1.086        | 253           | 337.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 17     | 1.205        | 317           | 318.1         | 1.057        | 232           | 371.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 18     | 1.233        | 326           | 322.6         | 1.068        | 234           | 369.4         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 19     | 1.280        | 373           | 363.3         | 1.104        | 267           | 391.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 20     | 1.190        | 301           | 243.2         | 1.045        | 217           | 353.6         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 21     | 1.204        | 317           | 276.9         | 1.040        | 224           | 342.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 22     | 1.166        | 299           | 168.5         | 1.012        | 209           | 231.6         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 23     | 1.308        | 395           | 342.0         | 1.135        | 295           | 373.0         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 24     | 1.166        | 298           | 230.2         | 1.028        | 214           | 335.8         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 25     | 1.198        | 313           | 240.6         | 1.044        | 227           | 319.4         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 26     | 1.239        | 341           | 321.8         | 1.074        | 248           | 356.8         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 27     | 1.223        | 327           | 264.8         | 1.068        | 239           | 325.6         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 28     | 1.224        | 322           | 366.5         | 1.063        | 233           | 378.1         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 29     | 1.223        | 324           | 169.3         | 1.062        | 231           | 234.3         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+
| 30     | 1.307        | 368           | 402.7         | 1.144        | 277           | 404.5         |
+--------+--------------+---------------+---------------+--------------+---------------+---------------+

4 Margin
========

Every sample passed, but the split spreads widely. Its sigma over 30 samples
at ss_cold is 79.2 mV about a mean of 287.7 mV, and it follows the read
cell's current more than the pulse (the split and the pulse width correlate
by 0.53 at ss_cold). Each sample reads one cell, while the array holds 256,
so the weakest cell of a macro lies about 2.8 sigmas below the mean, near
66 mV at ss_cold if the spread were normal. The split is clipped at the
top by the isolation gates and 30 samples do not fix its tail, so this is
an estimate and not a run, but it is below the 79.1 mV limit. The FAST
pulse at ss_cold, which the architecture sizes for 150 mV on the sense nodes
at the nominal, leaves little room for the cell's own spread.

The column testbench, run at the narrowest of these pulses with the
macro's NOR driver and row load, lost 6 of its 30 samples at ss_cold (Westor
Column Under Mismatch). The design note Narrow FAST Split at the Slow Corner
holds that failure, and the run stays on signoff/pending.

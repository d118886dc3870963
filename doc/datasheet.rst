=================
Westor Datasheet
=================

1 Description
=============

Westor is a single-port SRAM macro of 16 words by 16 bits in 6T cells, on
the SKY130 1.8 V devices, for the scratchpad of a sensor-node
microcontroller that sleeps most of the time. It has one word per row and
no column multiplexer, so each of the 16 columns carries one data bit with
its own sense amplifier. The sense amplifier is a latch that PMOS pass
gates isolate from the bitlines before its NMOS tail turns on, so the latch
never discharges a bitline. A PMOS header removes the periphery supply
(VDDP) in power-down while the array keeps its data on VDD.

The macro has two read modes, chosen by the MODE pin. In FAST mode the
first tap of the self-timed chain ends the word-line pulse and fires the
sense amplifier. In SAFE mode a second, gated stretch of the chain
lengthens the word-line pulse, which widens the split at a longer access
(section 8). Writes are the same in both modes.

Every figure below names the run that made it and whether it comes from
the real-number model, from the schematic, or from the macro with the
extracted column slice in all 16 columns (the other leaf cells on the
schematic).

2 Size and area
===============

The array is 16 rows by 16 columns. The drawn column slice holds 16
bitcells, the precharge and equalizer, the write driver, the isolated sense
amplifier, the output latch and the Q buffer. The periphery (input latches,
control, predecoders, word-line drivers, sense-enable chain, header and
power control) is not drawn yet, so its area is an estimate.

+----------------------+--------------------+----------------------------------------------+
| Part                 | Area               | Source                                       |
+======================+====================+==============================================+
| Bitcell              | 8.67 um2           | drawn, logic rules                           |
+----------------------+--------------------+----------------------------------------------+
| Column slice         | 250.6 um2          | drawn, 5.11 um by 49.04 um                   |
+----------------------+--------------------+----------------------------------------------+
| 16 columns           | 4010 um2           | drawn slice times 16, 81.8 um by 49.04 um    |
+----------------------+--------------------+----------------------------------------------+
| Periphery            | about 3400 um2     | estimate, see below                          |
+----------------------+--------------------+----------------------------------------------+
| Macro                | about 7400 um2     | estimate                                     |
+----------------------+--------------------+----------------------------------------------+

The periphery estimate counts the devices of the schematics. Its 843 logic
devices have 679 um of total width, taken at 2 um2 a micrometre of width,
which is about the density of the sky130_fd_sc_hd inverters and NAND gates
(1360 um2). The header's two PMOS devices (448 um wide) and the six
10 um by 10 um VDDP decoupling devices take 970 um2 of gate and diffusion,
with half as much again for wells and spacing (1460 um2). A fifth of the
sum is added for wiring.

3 Pins
======

The macro has the following pins. Inputs are CMOS levels on VDD.

+----------+-----------+------------------------------------------------------+
| Pin      | Direction | Function                                             |
+==========+===========+======================================================+
| CLK      | input     | Rising edge takes the inputs and starts an access.   |
|          |           | The low phase precharges                             |
+----------+-----------+------------------------------------------------------+
| EN       | input     | Access enable, taken at the rising edge              |
+----------+-----------+------------------------------------------------------+
| WE       | input     | 1 write, 0 read, taken at the rising edge            |
+----------+-----------+------------------------------------------------------+
| A[3:0]   | input     | Word address, taken at the rising edge               |
+----------+-----------+------------------------------------------------------+
| D[15:0]  | input     | Write data, taken at the rising edge                 |
+----------+-----------+------------------------------------------------------+
| Q[15:0]  | output    | Read data. Changes only in a read, holds through     |
|          |           | writes and idle cycles, low in power-down            |
+----------+-----------+------------------------------------------------------+
| MODE     | input     | 1 FAST, 0 SAFE sense timing                          |
+----------+-----------+------------------------------------------------------+
| PD       | input     | 1 powers the periphery down and keeps the data       |
+----------+-----------+------------------------------------------------------+
| VDD, VSS | supply    | 1.62 to 1.98 V                                       |
+----------+-----------+------------------------------------------------------+

4 Operation
===========

The operation at each rising edge of CLK is given below.

+----+----+----+------------------------------------------------------------+
| PD | EN | WE | Operation                                                  |
+====+====+====+============================================================+
| 0  | 0  | x  | Idle. Bitlines stay precharged and Q holds                 |
+----+----+----+------------------------------------------------------------+
| 0  | 1  | 0  | Read of word A onto Q                                      |
+----+----+----+------------------------------------------------------------+
| 0  | 1  | 1  | Write of D into word A. Q holds                            |
+----+----+----+------------------------------------------------------------+
| 1  | x  | x  | Power-down. EN must be low (section 6). Data is kept and   |
|    |    |    | Q is driven low                                            |
+----+----+----+------------------------------------------------------------+

4.1 Read and write
------------------

In a read the word line rises, the selected cells pull one bitline of each
pair down, and the tap chosen by MODE ends the word-line pulse, so the tap
sets the bitline swing. ISO closes the pass gates once the sense nodes have
settled, SAE then fires the latch on its own nodes, and the output latch
takes the falling sense node while SAE is high. In a write the write
drivers pull one bitline of each pair to VSS for the whole high phase, and
Q holds. The data latches close only in writes. The input latches close at
the rising edge and reopen after the word line and the write clock have
fallen, so the inputs may change at any time outside the setup and hold
window, including the falling edge.

4.2 FAST and SAFE
-----------------

MODE selects the tap. FAST is the mode of the specification's access,
split and energy rows. SAFE lengthens the word-line pulse and closes ISO
later, at a longer access. With the full-height FAST word line the FAST
sense-node split already lies near the isolation gates' ceiling at the
cold corners, so SAFE adds only about 60 mV there (section 12). MODE may
change only between accesses (section 6).

4.3 Power-down and wake
-----------------------

Power-down and wake follow the sequence below.

1. The last access ends, and an edge with EN low follows it.
2. PD rises. QRST resets the output latches and the EN latch, so Q is
   driven low by its own buffers.
3. The main and the small header turn off, and an always-on NMOS
   discharges VDDP to VSS. NMOS clamps hold every word line and every Q
   low. The cells keep their data on VDD.
4. PD falls. The discharge turns off, the small header charges VDDP at a
   bounded current, and the main header follows once VDDP is near VDD.
5. An always-on delay releases the clamps, QRST and the EN reset once VDDP
   is within 5% of VDD and the bitlines are precharged. This is the wake
   time of section 8.
6. The first access may start at the first rising edge after the wake
   time. The EN latch is held at 0 through the wake, so a wake with CLK
   parked high starts no access.

5 Timing diagram
================

The diagram shows a write of word a, a read of it, an idle edge, a
power-down and a read after the wake. Each input is drawn valid (``=``)
from its setup before to its hold after the rising edge, and x marks a
level that the macro ignores. tacc is the access time, twake the wake time
and WL the word line of word a. Q is driven low from PD rising until the
first read after the wake.

::

                   write         read          idle                                read
                     |             |             |                                   |
     CLK   __________/‾‾‾‾‾‾\______/‾‾‾‾‾‾\______/‾‾‾‾‾‾\____________________________/‾‾‾‾‾‾\__
     EN    xxxxxx==1===xxxxxxxx==1===xxxxxxxx==0===______________________________==1===xxxxxxxx
     WE    xxxxxx==1===xxxxxxxx==0===xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx==0===xxxxxxxx
     A     xxxxxx==a===xxxxxxxx==a===xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx==a===xxxxxxxx
     D     xxxxxx==d===xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
     MODE  ====================================================================================
     PD    _______________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾\_______________________
     VDDP  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
     WL    ___________/‾‾‾‾‾\_______/‾\_______________________________________________/‾\______
     Q     ==============================X===== d ========\________________________________X d
                                   |<tacc>|                            |<-twake->|

6 Timing rules
==============

Each input passes five inverters before its latch, and the latches close
two gates after CLK. EN, WE, A[3:0] and D[15:0] must hold their value from
the setup before to the hold after the rising edge of CLK, both taken where
the pin and CLK cross half VDD. The self-test's constraints carry the same
figures.

+-----------+--------+
| Parameter | ns     |
+===========+========+
| Setup     | 1.0    |
+-----------+--------+
| Hold      | 0.1    |
+-----------+--------+

The setup testbench shows both. Every input carries its cycle's level only
inside the window and the opposite level outside it: the other row's
address, the inverse data, the opposite WE and EN low. Rows 6 and 9, whose
addresses differ in every bit, are written with 0xC3A5 and 0x3C5A and read
in FAST mode. Each row is read once after a write of the other row and once
after a read of the other row (the read of row 9 after row 6 follows the
wake), and every Q bit changes in each read but the first after a
power-down. A latch that closes late, or a word line that opens on the old
row while the ungated predecoder settles, shows as wrong Q bits. The source
edges are placed for the skew of sky130_fd_sc_hd__buf_2 against
sky130_fd_sc_hd__clkbuf_4, which depends on the direction of the pin and on
the corner, and the testbench prints the longest and the shortest setup and
hold that any input was given at the pins. The longest must lie inside the
quoted figures.

The table gives the run of `signoff sim signoff/westor.toml setup --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` on commit 229242f, with the extracted
column and the other leaves on the schematic. The setup and hold columns
give the longest and, in parentheses, the shortest figure given. The five
runs took 10.2 CPU-minutes, two at a time.

+---------+----------------+----------------+--------+------------+
| Corner  | Setup (ns)     | Hold (ns)      | Errors | Wake       |
|         |                |                |        | errors     |
+=========+================+================+========+============+
| tt      | 0.987 (0.953)  | 0.092 (0.051)  | 0      | 0          |
+---------+----------------+----------------+--------+------------+
| ss_cold | 0.995 (0.929)  | 0.082 (0.081)  | 0      | 0          |
+---------+----------------+----------------+--------+------------+
| ff_hot  | 0.982 (0.962)  | 0.094 (0.043)  | 0      | 0          |
+---------+----------------+----------------+--------+------------+
| sf_cold | 0.985 (0.908)  | 0.096 (0.090)  | 0      | 0          |
+---------+----------------+----------------+--------+------------+
| fs_hot  | 0.993 (0.978)  | 0.082 (0.027)  | 0      | 0          |
+---------+----------------+----------------+--------+------------+

Every write and read was correct at every corner. The shortest hold given
to any pin was 27 ps (fs_hot), so the macro's own hold lies under that
figure there. An earlier form of the testbench, not kept, gave the rising
data pins 28 ps of hold at tt and wrote wrong data, so the hold needed at
tt lies between 28 and 51 ps, and the plan's expectation of a negative hold
is not met.

At power-on, PD must be high while VDD ramps and for at least 10 ns after
VDD has reached its level (section 8). PD and MODE may change only after a
rising edge that took EN low. EN must
then be low at every rising edge from the edge before PD rises until the
wake time after PD falls, and MODE must be settled before the next edge that
takes EN high. The checkerboard testbench changes PD and MODE 0.2 ns after such
an edge. In each of its two wakes the first read is taken at the first
rising edge after PD falls, 6.8 ns after it at the sources (6.76 ns at
the pins at ss_cold, section 8). The wake time of section 8 lies between
3.94 ns (ff_hot) and 6.46 ns (ss_cold), so at every corner this edge is
the first one after that corner's wake time, about 0.3 ns (ss_cold) to
2.9 ns (ff_hot) after it. In the second wake CLK is parked high over a
write of 0xFFFF into word 0 on the pins until 3.3 ns after PD falls, and
the read's inputs are then applied for the edge at 6.8 ns.

After the reads the same run powers down with EN low, and wakes with CLK
parked high over a write of 0xFFFF into row 6 on the pins. A testbench NMOS
pulls the EN latch's storage node low, which is the latch holding 1, from
1 ns before PD falls until 3.3 ns after it while VDDP comes up, so that
only the EN reset keeps en_l low until the clamps release. VDDP was at
least 1.40 V when the seed was released, QRST fell 0.87 ns (ff_hot) to
3.37 ns (ss_cold) later, no word line rose above 7.1 mV from PD release to
the first access, and both kept words read back correctly, at every corner.
Westor EN Reset Under a Seeded Wake gives the testbench and a run without
the reset.

7 Operating conditions and corners
==================================

The macro runs from 1.62 to 1.98 V over -40 to 125 C. It is signed off at
the corners below. Every transient starts with VDD ramping from 0 while PD
is high, feeds VDD through 0.5 ohm, drives the inputs through
sky130_fd_sc_hd__buf_2 and CLK through sky130_fd_sc_hd__clkbuf_4 from
100 ps edges, and loads each Q with sky130_fd_sc_hd__inv_2 and 20 fF.

+---------+---------+--------+--------+--------------------+
| Corner  | Process | VDD    | Temp   | Passives           |
+=========+=========+========+========+====================+
| tt      | tt      | 1.80 V | 27 C   | typical            |
+---------+---------+--------+--------+--------------------+
| ss_cold | ss      | 1.62 V | -40 C  | high R, high C     |
+---------+---------+--------+--------+--------------------+
| ff_hot  | ff      | 1.98 V | 125 C  | low R, low C       |
+---------+---------+--------+--------+--------------------+
| sf_cold | sf      | 1.62 V | -40 C  | high R, high C     |
+---------+---------+--------+--------+--------------------+
| fs_hot  | fs      | 1.62 V | 125 C  | high R, high C     |
+---------+---------+--------+--------+--------------------+

The access row adds 1.62 V at both temperature ends to each process corner.

8 Timing
========

The timing below comes from one run of .ci/run on a clean clone of commit
abb1fa7, held to two cores (section 11). FAST access, split, word-line
height and setup come from the macro with the extracted column slice in all
16 columns. SAFE access comes from the real-number model at the same
corner. The model is compared with the transistors on FAST access only.
Its SAFE access is shorter than that of SAFE reads on the macro at every
corner, so the row is not a bound. The SAFE split comes from the SAFE
reads of read_access. The wake time is the model's, the time from PD
falling to QRST falling in the block run of the power control at that
corner. Access is taken from CLK to Q at half of VDD.

+---------------------------+---------+---------+---------+---------+---------+
| Parameter                 | tt      | ss_cold | ff_hot  | sf_cold | fs_hot  |
+===========================+=========+=========+=========+=========+=========+
| FAST access (ns)          | 2.04    | 3.24    | 1.53    | 2.71    | 2.65    |
+---------------------------+---------+---------+---------+---------+---------+
| FAST access, 1.62 V, -40  | 2.56    | 3.24    | 2.09    | 2.71    | 2.58    |
| C (ns)                    |         |         |         |         |         |
+---------------------------+---------+---------+---------+---------+---------+
| FAST access, 1.62 V, 125  | 2.42    | 3.08    | 1.98    | 2.35    | 2.65    |
| C (ns)                    |         |         |         |         |         |
+---------------------------+---------+---------+---------+---------+---------+
| SAFE access, model (ns)   | 2.35    | 3.77    | 1.72    | 3.25    | 2.85    |
+---------------------------+---------+---------+---------+---------+---------+
| FAST split at SAE (mV)    | 795     | 572     | 936     | 526     | 797     |
+---------------------------+---------+---------+---------+---------+---------+
| SAFE split at SAE (mV)    | 875     | 631     | 1139    | 584     | 942     |
+---------------------------+---------+---------+---------+---------+---------+
| Lowest FAST word-line     | 0.991   | 0.995   | 0.979   | 0.984   | 0.995   |
| height (of VDDP)          |         |         |         |         |         |
+---------------------------+---------+---------+---------+---------+---------+
| Setup (ns)                | 1.0     | 1.0     | 1.0     | 1.0     | 1.0     |
+---------------------------+---------+---------+---------+---------+---------+
| Hold (ns)                 | 0.1     | 0.1     | 0.1     | 0.1     | 0.1     |
+---------------------------+---------+---------+---------+---------+---------+
| Cycle time (ns)           | 7.0     | 7.0     | 7.0     | 7.0     | 7.0     |
+---------------------------+---------+---------+---------+---------+---------+
| Wake time, model (ns)     | 4.64    | 6.44    | 4.01    | 6.29    | 6.03    |
+---------------------------+---------+---------+---------+---------+---------+
| PD release to a correct   | 6.79    | 6.76    | 6.80    | 6.77    | 6.82    |
| read (ns)                 |         |         |         |         |         |
+---------------------------+---------+---------+---------+---------+---------+

The FAST word line reaches full height at every corner, so the FAST split
under mismatch follows the offset rather than each cell's threshold. In
make wl-pulse-mismatch on the design of commit 2d004a9 (30 samples each at
ss_cold, sf_cold and fs_cold, a reduced macro) every read was correct,
every word line reached 0.983 of VDDP or more, and the sense-node split at
ss_cold had a mean of 576.8 mV and a sigma of 18.6 mV (Westor Word-Line
Pulse Under Mismatch). The yield rule holds at ss_cold, sf_cold and fs_cold
with every one of 90 column samples correct and a margin of 434.0 mV or
more (make yield-rule on commit f9e42f2, Westor Column Under Mismatch,
section 7).

The plot below shows a FAST read of 0xFFFF after 0x0000 at tt on the
extracted column, from read_access in the CI run of section 11 (commit
abb1fa7), drawn by `make plots` (doc/plots.py) from that run's waveforms.
The word line's window lets BLB fall to about 0.1 V, the sense node SNB0
stops near 0.95 V where the isolation gate cuts off, ISO closes and SAE
fires after it, and Q0 rises.

.. image:: read_tt.png

Setup and hold are the quoted figures, which the setup testbench gave at
every corner with no wrong bit (section 6). The cycle time is the 7 ns
period of the checkerboard testbench, which wrote and read both patterns
in both modes at every corner. A shorter cycle has not been run. The last
row is the time from PD falling to the clock edge of the first read after a
wake, which the checkerboard sets and which returned the kept data. The
checkerboard reads at the first edge after the longest wake time of the
five corners (section 6), 6.76 to 6.82 ns after the release in the run of
this section, and read every word correctly in both modes and after both
wakes at every corner.

PD must stay high for at least 10 ns after VDD has reached its level at
power-on, because the always-on delay chain of the wake must settle first.
Released 1.2 ns after VDD, in the CI run on commit ebd364b, QRST fell for
about 0.4 ns, 0.75 ns after PD, at sf_cold before its release at 6.1 ns
(Reset glitch at the first wake). Every testbench now releases PD 10 ns
after the VDD ramp, and in the run of this section the setup testbench
counted a single fall of QRST in each of its two wakes at every corner (row
reset_single_release).

9 Power
=======

The table gives the energy and wake current figures of the same run and
the power-down current at every corner. Read energy is measured on the
read that raises every Q bit, with all four address bits toggling. The
model's energies come from its block runs.

+---------------------------+---------+---------+---------+---------+---------+
| Parameter                 | tt      | ss_cold | ff_hot  | sf_cold | fs_hot  |
+===========================+=========+=========+=========+=========+=========+
| FAST read energy (pJ)     | 6.37    | 4.95    | 9.37    | 4.76    | 5.89    |
+---------------------------+---------+---------+---------+---------+---------+
| FAST read energy, mean of | 5.50    | 4.28    | 8.29    | 4.09    | 5.18    |
| both directions (pJ)      |         |         |         |         |         |
+---------------------------+---------+---------+---------+---------+---------+
| Read energy, model (pJ)   | 5.67    | 4.54    | 8.01    | 4.34    | 4.94    |
+---------------------------+---------+---------+---------+---------+---------+
| Write energy, model (pJ)  | 4.25    | 2.99    | 6.69    | 2.75    | 3.75    |
+---------------------------+---------+---------+---------+---------+---------+
| Peak supply current at    | 5.04    | 2.60    | 6.00    | 2.63    | 4.39    |
| wake (mA)                 |         |         |         |         |         |
+---------------------------+---------+---------+---------+---------+---------+
| Power-down current (uA)   | 0.330   | 0.311   | 6.02    | 0.315   | 5.53    |
+---------------------------+---------+---------+---------+---------+---------+

The power-down current comes from ``signoff sim signoff/westor.toml
pd_current --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3`` on commit
6da1fe3, with the extracted column and the periphery on the schematic. It
is the supply current averaged over the last 100 ns of 200 ns with PD
high, once VDDP has been discharged, and most of it is cell and header
leakage. The specification's 1 uA applies at tt, and the two hot corners
draw about 18 times what the cold ones draw. The same bench gave 0.137 uA
at tt on commit 0c8a655, before the full-height word line, and the share
of each block in the rise has not been traced. The five runs took 13.4
CPU-minutes, three at a time.
The read energy at tt misses the specification's 4 pJ. Westor Read Energy
Attempts gives the three attempts on this structure, where the energy goes
and why the row stays open. The 16 Q loads alone take 1.7 pJ on a read
that raises them (16 times E_Q of the model's column run at tt, commit
9fb6f31).


10 Layout
=========

The column slice is drawn in Magic by layout/column.tcl under the PDK's
ordinary logic rules: 16 bitcells in mirrored rows, then the precharge and
equalizer, the write driver, the sense amplifier, the output latch and the
Q buffer, pitch-matched to the bitcell. The bitlines run straight from the
cells to the isolation gates in one metal, with the same neighbours on
both sides. The cross-coupled NMOS pair of the latch is placed
common-centroid with held-off dummies at both ends, and two more held-off
dummies beside the tail give SNB the same drain and gate load as SN. The
PMOS pair and the isolation gates mirror about the centre line. On commit
6c93728 the slice passes DRC and LVS (128 devices and 31 ports) in `signoff
run signoff/column.toml`, and its capacitance-only extraction (69.9 fF of
wiring) replaces all 16 columns in every macro run. The plot below, made by
`make layout-plot` from the layout of commit 6c93728, shows the slice on its
side, with the array at the left. The periphery is not drawn.

.. image:: column_layout.png

11 Verification runs
====================

The figures of sections 8 and 9 and of the table below come from one run of
.ci/run on a clean clone of commit abb1fa7 with an empty HOME and nothing
beside it, held to two cores of this machine (taskset), so that signoff
chose 2 jobs. Every macro run holds the extracted column slice in all 16
columns, with the other leaf cells on the schematic. Offset and SNM come
from the schematic. The column ended SIGNOFF PASS and the macro SIGNOFF
OPEN, because only read_energy failed and it stands on signoff/pending.
The following table gives the worst figure of each row.

+------------------------------+------------+------------+------------------------------+
| Row                          | Limit      | Worst      | Where                        |
+==============================+============+============+==============================+
| function_typical             | 0 bits     | 0 bits     | tt, both modes               |
+------------------------------+------------+------------+------------------------------+
| checkerboard                 | 0 bits     | 0 bits     | all five corners             |
+------------------------------+------------+------------+------------------------------+
| wake_read                    | 20 ns      | 6.82 ns    | fs_hot                       |
+------------------------------+------------+------------+------------------------------+
| access_fast                  | 5.0 ns     | 3.24 ns    | ss_cold, 1.62 V, -40 C       |
+------------------------------+------------+------------+------------------------------+
| access_fast_stretch          | 3.5 ns     | 3.24 ns    | ss_cold (stretch, met)       |
+------------------------------+------------+------------+------------------------------+
| split_fast                   | 100 mV     | 526 mV     | sf_cold                      |
+------------------------------+------------+------------+------------------------------+
| read_energy                  | 4.0 pJ     | 6.37 pJ    | tt (missed, pending)         |
+------------------------------+------------+------------+------------------------------+
| sa_offset_sigma              | 15 mV      | 13.36 mV   | tt, 30 samples               |
+------------------------------+------------+------------+------------------------------+
| read_snm                     | 120 mV     | 332.8 mV   | sf_cold                      |
+------------------------------+------------+------------+------------------------------+
| read_snm_mismatch            | 40 mV      | 342.4 mV   | tt, 30 samples (stretch)     |
+------------------------------+------------+------------+------------------------------+
| pd_current                   | 1 uA       | 0.330 uA   | tt                           |
+------------------------------+------------+------------+------------------------------+
| pd_current_fast_hot          | reported   | 6.02 uA    | ff_hot                       |
+------------------------------+------------+------------+------------------------------+
| model_agreement              | 15%        | 6.51%      | fs_hot                       |
+------------------------------+------------+------------+------------------------------+
| bist_bench, bist_reset       | 0, 0       | 0, 0       | Icarus, real-number model    |
+------------------------------+------------+------------+------------------------------+
| bist_restart (own)           | 0          | 0          | Icarus, reset mid-test       |
+------------------------------+------------+------------+------------------------------+
| bist_routed                  | 0          | 0          | stock OpenROAD flow          |
+------------------------------+------------+------------+------------------------------+
| bist_antenna (own)           | 0          | 0          | stock OpenROAD flow          |
+------------------------------+------------+------------+------------------------------+
| bist_setup_slack             | 0 ns       | 0.632 ns   | ss_n40C_1v60, 5% derate      |
+------------------------------+------------+------------+------------------------------+
| bist_hold_slack              | 0 ns       | 0.167 ns   | ff_n40C_1v95, 5% derate      |
+------------------------------+------------+------------+------------------------------+
| wl_peak_fast (own)           | 0.95       | 0.980      | ff_hot                       |
+------------------------------+------------+------------+------------------------------+
| column_errors_ss_cold (own)  | 0 bits     | 0 bits     | ss_cold, 30 samples          |
+------------------------------+------------+------------+------------------------------+
| wake_current (own)           | 10 mA      | 6.00 mA    | ff_hot                       |
+------------------------------+------------+------------+------------------------------+
| vddp_fast_read (own)         | 1.539 V    | 1.607 V    | ss_cold                      |
+------------------------------+------------+------------+------------------------------+
| setup_errors (own)           | 0 bits     | 0 bits     | all five corners             |
+------------------------------+------------+------------+------------------------------+
| setup_applied (own)          | 1.0 ns     | 0.995 ns   | ss_cold                      |
+------------------------------+------------+------------+------------------------------+
| hold_applied (own)           | 0.1 ns     | 0.096 ns   | sf_cold                      |
+------------------------------+------------+------------+------------------------------+
| en_reset_wake (own)          | 0 bits     | 0 bits     | all five corners             |
+------------------------------+------------+------------+------------------------------+
| en_reset_word_line (own)     | 0.1 V      | 9.7 mV     | fs_hot                       |
+------------------------------+------------+------------+------------------------------+
| reset_single_release (own)   | 1          | 1          | every corner, both wakes     |
+------------------------------+------------+------------+------------------------------+
| column_errors                | 0 bits     | 0 bits     | tt, ss_cold, ff_hot, slice   |
+------------------------------+------------+------------+------------------------------+

All five planted faults were caught: the swapped bitcell ratio, the sense
pair at minimum length, the descending march elements run ascending, the
self-test that restarts under a held start, and the cut via of the write
driver's BLB device, which gave an LVS mismatch of the column.

The read butterfly of the bitcell schematic at tt from the snm testbench of
the same run, drawn by `make plots`, is shown below.

.. image:: butterfly_tt.png

The CPU time of each bench in the same run is given below, taken as the
time from the first to the last file of each run folder. Each ngspice run
has one thread, so that time is its CPU time.

+----------------------------------+------+-------------+
| Bench                            | Runs | CPU-minutes |
+==================================+======+=============+
| checkerboard                     | 5    | 72.6        |
+----------------------------------+------+-------------+
| read_access                      | 15   | 45.3        |
+----------------------------------+------+-------------+
| model                            | 5    | 11.2        |
+----------------------------------+------+-------------+
| setup                            | 5    | 10.3        |
+----------------------------------+------+-------------+
| column, 30 samples at ss_cold    | 30   | 7.6         |
+----------------------------------+------+-------------+
| pd_current                       | 2    | 5.5         |
+----------------------------------+------+-------------+
| faults of the macro              | 39   | 4.8         |
+----------------------------------+------+-------------+
| bist_flow                        | 1    | 2.6         |
+----------------------------------+------+-------------+
| sa_offset                        | 30   | 1.4         |
+----------------------------------+------+-------------+
| column config, its DRC and fault | 4    | 1.0         |
+----------------------------------+------+-------------+
| snm                              | 35   | 0.3         |
+----------------------------------+------+-------------+
| bist                             | 1    | under 0.1   |
+----------------------------------+------+-------------+

The whole run took 81 minutes of wall time and 158.2 CPU-minutes of user
time (with 2.0 minutes of system time), against the 120 minutes and 180
CPU-minutes allowed, and 204 tests passed. The previous run, on commit
c07286b before the SNB dummy strip, took 66 minutes and 128.1 CPU-minutes
of user time. For the first 35 minutes of this run the machine's other
cores ran the range crossings and other simulations, which is the likely
cause of most of the difference, though it was not measured. The last run
on the second revision, on commit b8488cb, took 76.2 minutes and 146.9
CPU-minutes.

Longer runs are make targets outside CI. make yield-rule and make
wl-pulse-mismatch are recorded in Westor Column Under Mismatch and Westor
Word-Line Pulse Under Mismatch, make crossings in Westor Range Crossings,
and make energy-split in Westor Read Energy Attempts.


12 Known limitations
====================

The following limits of this version are known.

* The FAST read energy at tt is 6.37 pJ against the specification's 4 pJ
  (read_access at tt in the CI run of section 11, extracted column). The
  full-height FAST word line that the yield rule needs empties most of the
  falling bitline at tt, and its wider decode path costs about 1.2 pJ.
  Westor Read Energy Attempts gives the attempts and the next step, a
  weaker cell read current, and the row stands on signoff/pending.
* SAFE is not much safer than FAST. At ss_cold, sf_cold and fs_cold its
  sense-node split is only about 58 mV above FAST's, against the 100 mV
  that Westor Architecture, section 4, asks for, because both sit near the
  isolation ceiling (about 630 to 670 mV at the cold corners). Weaker,
  later and low-threshold isolation gates reached at most 94 mV, at the
  cost of FAST split or of a SAFE sense edge past the high phase of the
  7 ns cycle (SAFE split short of FAST's by 100 mV). FAST meets the yield
  rule with a margin of 434 mV or more at those corners (Westor Column
  Under Mismatch, section 7), so FAST is the recommended mode. SAFE takes
  a longer access (section 8) and gives no yield that FAST lacks. The item
  stands on signoff/pending.
* The power-down current at the hot corners is about 18 times that at the
  cold ones (section 9), and it is mostly cell and header leakage.


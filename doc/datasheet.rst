=================
Westor Datasheet
=================

1 Description
=============

Westor is a single-port SRAM macro of 16 words by 16 bits in 6T cells, on
the SKY130 1.8 V devices. It has one word per row and no column multiplexer,
so each of the 16 columns carries one data bit with its own sense amplifier.
The sense amplifier is a latch that PMOS pass gates isolate from the bitlines
before its NMOS tail turns on. A PMOS header powers the periphery (VDDP) down
while the array keeps its data on VDD.

Sections 6 and 7 keep the figures of the first transistor-level cut, on the
schematic with estimated wire loads. The present design runs the extracted
column slice in all 16 columns, and its figures are in section 8 and in the
table of the README. Westor Model gives the real-number model and its
agreement with the transistors, and Westor Self-Test gives the march C-
logic.

2 Pins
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

3 Operation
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
| 1  | x  | x  | Power-down. EN must be low (section 4). Data is kept and   |
|    |    |    | Q is driven low                                            |
+----+----+----+------------------------------------------------------------+

In a read the word line rises, the selected cells pull one bitline of each
pair down, and the tap chosen by MODE ends the word-line pulse, so the tap
sets the bitline swing. ISO closes the pass gates once the sense nodes have
settled, SAE then fires the latch on its own nodes, and the output latch
takes the falling sense node while SAE is high. The data latches close only
in writes. In a write the write drivers pull one bitline of each pair to
VSS for the whole high phase. The input latches close at the rising edge and
reopen after the word line and the write clock have fallen, so inputs may
change at any time outside the setup and hold window, including the falling
edge.

When PD rises, QRST resets the output latches and the EN latch, the header
turns off, an always-on NMOS discharges VDDP, and clamps hold every word
line and every Q low. When PD falls, the discharge turns off and the header
turns on, and the clamps, QRST and the EN reset are released after the wake
delay. The EN latch is held at 0 through the wake, so a wake with CLK parked
high starts no access.

4 Timing rules
==============

PD and MODE may change only after a rising edge that took EN low. EN must
then be low at every rising edge from the edge before PD rises until the
wake time after PD falls, and MODE must be settled before the next edge that
takes EN high. The checkerboard bench changes PD and MODE 0.2 ns after such
an edge, and reads the first word 9.8 ns after PD falls (15 ns after it in
the wake with CLK parked high).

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

The table gives the runs of `signoff sim signoff/westor.toml setup --corner
CORNER` at commit 572ebb8, with the extracted column and the other leaves on
the schematic. The setup and hold columns give the longest and, in
parentheses, the shortest figure given. The CPU time is the user and system
time of the run on a shared machine.

+---------+----------------+----------------+--------+------------+----------+
| Corner  | Setup (ns)     | Hold (ns)      | Errors | Wake       | CPU-min  |
|         |                |                |        | errors     |          |
+=========+================+================+========+============+==========+
| tt      | 0.987 (0.958)  | 0.092 (0.051)  | 0      | 0          | 2.46     |
+---------+----------------+----------------+--------+------------+----------+
| ss_cold | 0.995 (0.929)  | 0.082 (0.081)  | 0      | 0          | 2.69     |
+---------+----------------+----------------+--------+------------+----------+
| ff_hot  | 0.982 (0.962)  | 0.094 (0.043)  | 0      | 0          | 2.27     |
+---------+----------------+----------------+--------+------------+----------+
| sf_cold | 0.985 (0.908)  | 0.096 (0.090)  | 0      | 0          | 3.56     |
+---------+----------------+----------------+--------+------------+----------+
| fs_hot  | 0.993 (0.978)  | 0.082 (0.027)  | 0      | 0          | 2.84     |
+---------+----------------+----------------+--------+------------+----------+

Every write and read was correct at every corner. The shortest hold given
to any pin was 27 ps (fs_hot), so the macro's own hold lies under that
figure there. The testbench took under 3 CPU-minutes at every corner but
sf_cold, which took 3.56 with two other runs beside it and 3.09 alone, so
it is the slowest corner of this testbench, not ss_cold.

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

5 Operating conditions and corners
==================================

The corners of the sign-off are listed below. Every transient starts with
VDD ramping from 0 while PD is high, feeds VDD through 0.5 ohm, drives the
inputs through sky130_fd_sc_hd__buf_2 and CLK through
sky130_fd_sc_hd__clkbuf_4 from 100 ps edges, and loads each Q with
sky130_fd_sc_hd__inv_2 and 20 fF.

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

6 Results at the typical corner
===============================

The table gives the figures at tt from `signoff sim signoff/westor.toml
BENCH --corner tt`, on the schematic. The access row is taken at 1.62 V and
both temperature ends of the tt process, as its row asks.

+-----------------------+-------------------+-----------+-----------------------------+
| Figure                | Limit             | Value     | Bench                       |
+=======================+===================+===========+=============================+
| Checkerboard errors   | 0 bits            | 0         | checkerboard, both modes    |
+-----------------------+-------------------+-----------+-----------------------------+
| PD release to read    | at most 20 ns     | 14.99 ns  | checkerboard, larger wake   |
+-----------------------+-------------------+-----------+-----------------------------+
| FAST access           | at most 5.0 ns    | 1.78 ns   | read_access, 1.62 V, -40 C  |
+-----------------------+-------------------+-----------+-----------------------------+
| FAST access           | at most 5.0 ns    | 1.70 ns   | read_access, 1.62 V, 125 C  |
+-----------------------+-------------------+-----------+-----------------------------+
| FAST split at SAE     | at least 100 mV   | 464 mV    | read_access                 |
+-----------------------+-------------------+-----------+-----------------------------+
| FAST read energy      | at most 4.0 pJ    | 7.31 pJ   | read_access (missed)        |
+-----------------------+-------------------+-----------+-----------------------------+
| SA offset sigma       | at most 15 mV     | 7.83 mV   | sa_offset, 30 samples       |
+-----------------------+-------------------+-----------+-----------------------------+
| Read SNM              | at least 120 mV   | 412.7 mV  | snm                         |
+-----------------------+-------------------+-----------+-----------------------------+
| Power-down current    | at most 1 uA      | 0.171 uA  | pd_current                  |
+-----------------------+-------------------+-----------+-----------------------------+

In the same checkerboard run VDDP fell to 0.23 mV in each power-down, no
word line rose above 8 mV during either wake, Q stayed under 3 mV in
power-down, and the supply peak was 1.6 mA at entry and 39.7 mA at wake (the
header charging the VDDP decoupling).

The same checkerboard ran without an error at every corner, and the other
rows were run at every corner that they name, in one run of `signoff run
signoff/westor.toml`, on the schematic. The worst figures are given below.

+-----------------------+-------------------+-----------+-----------------------------+
| Figure                | Limit             | Worst     | Where                       |
+=======================+===================+===========+=============================+
| Checkerboard errors   | 0 bits            | 0         | every corner, both modes    |
+-----------------------+-------------------+-----------+-----------------------------+
| PD release to read    | at most 20 ns     | 15.02 ns  | fs_hot                      |
+-----------------------+-------------------+-----------+-----------------------------+
| FAST access           | at most 5.0 ns    | 2.15 ns   | ss_cold, 1.62 V, -40 C      |
+-----------------------+-------------------+-----------+-----------------------------+
| FAST split at SAE     | at least 100 mV   | 299 mV    | sf_cold                     |
+-----------------------+-------------------+-----------+-----------------------------+
| Read SNM              | at least 120 mV   | 332.8 mV  | sf_cold                     |
+-----------------------+-------------------+-----------+-----------------------------+
| Power-down current    | reported          | 6.28 uA   | ff_hot                      |
+-----------------------+-------------------+-----------+-----------------------------+

The largest dip of the bitline that should stay high, between ISO closing
and precharge, was 30.5 mV (read_access at ff_hot, bl_dip_mv). Every
power-down took VDDP under 0.71 mV, no word line rose above 20 mV during a
wake, and Q stayed under 4.1 mV in power-down, at every corner.

The curves below are drawn by doc/plots.py from the tt runs of that
sign-off run, on the schematic. The first is a FAST read of 0xFFFF after
0x0000 on column 0: the sense nodes follow the bitlines until ISO closes,
the latch fires on SAE, and Q rises about 1.4 ns after CLK. The second is the
read butterfly of the bitcell.

.. image:: read_tt.png

.. image:: butterfly_tt.png

7 Power
=======

The read energy is 7.31 pJ at tt for a read that raises every Q bit and
6.43 pJ averaged over reads that raise and lower them. Westor Read Energy
Attempts gives where it goes. The 16 Q loads alone take about 1.7 pJ (their
capacitance times VDD squared) on a read that raises them, and the bitline
and sense-node restore takes 2.0 pJ because the cell reads 133 uA at tt.

8 Verification runs
===================

The figures of the present design come from one run of .ci/run on a clean
clone of main (commit 5f30c4d) with an empty HOME and nothing beside it,
held to two cores of this machine, so that signoff chose 2 jobs. Every macro
run holds the extracted column slice in all 16 columns, with the other leaf
cells on the schematic. The column ended SIGNOFF PASS. The macro ended
SIGNOFF FAIL on its fault check alone, because the bitcell fault patch still
addressed the bitcell schematic as it was before the leaf schematics were
redrawn. The patch was rebased (commit 650586b), and on a copy it gave a
read SNM of 46.3 mV at ff_hot and 99.2 mV at sf_cold, under the 120 mV of
read_snm. Every other row was met or stands on signoff/pending. The
following table gives the worst figure of each row in that run.

+-----------------------+------------+-------------+-----------------------------+
| Row                   | Limit      | Worst       | Where                       |
+=======================+============+=============+=============================+
| checkerboard          | 0 bits     | 0 bits      | all five corners            |
+-----------------------+------------+-------------+-----------------------------+
| wake_read             | 20 ns      | 13.82 ns    | fs_hot                      |
+-----------------------+------------+-------------+-----------------------------+
| access_fast           | 5.0 ns     | 3.15 ns     | ss_cold, 1.62 V, -40 C      |
+-----------------------+------------+-------------+-----------------------------+
| split_fast            | 100 mV     | 319 mV      | ss_cold                     |
+-----------------------+------------+-------------+-----------------------------+
| read_energy           | 4.0 pJ     | 4.49 pJ     | tt (missed, pending)        |
+-----------------------+------------+-------------+-----------------------------+
| sa_offset_sigma       | 15 mV      | 13.18 mV    | tt, 30 samples              |
+-----------------------+------------+-------------+-----------------------------+
| read_snm              | 120 mV     | 332.8 mV    | sf_cold                     |
+-----------------------+------------+-------------+-----------------------------+
| pd_current            | 1 uA       | 0.137 uA    | tt                          |
+-----------------------+------------+-------------+-----------------------------+
| pd_current_fast_hot   | reported   | 5.81 uA     | ff_hot                      |
+-----------------------+------------+-------------+-----------------------------+
| model_agreement       | 15%        | 5.76%       | fs_hot                      |
+-----------------------+------------+-------------+-----------------------------+
| bist_bench/bist_reset | 0, 0       | 0, 0        | Icarus, real-number model   |
+-----------------------+------------+-------------+-----------------------------+
| bist_routed           | 0          | 0           | stock OpenROAD flow         |
+-----------------------+------------+-------------+-----------------------------+
| bist slack            | 0 ns       | 0.728 ns    | setup, ss_n40C_1v60, 5%     |
|                       |            | 0.162 ns    | hold, ff_n40C_1v95, 5%      |
+-----------------------+------------+-------------+-----------------------------+
| wake_current (own)    | 10 mA      | 6.24 mA     | ff_hot                      |
+-----------------------+------------+-------------+-----------------------------+
| vddp_fast_read (own)  | 1.539 V    | 1.606 V     | ss_cold                     |
+-----------------------+------------+-------------+-----------------------------+
| column_errors         | 0 bits     | 0 bits      | tt, ss_cold, ff_hot, slice  |
+-----------------------+------------+-------------+-----------------------------+

The offset sigma of 30 samples was 11.78 mV before the leaf schematics were
redrawn and is 13.18 mV after. The redrawn netlists hold the same devices,
sizes and connections (a netgen match of every leaf), so the change points
to a different draw of the samples and not to a different circuit. Both are
under the 15 mV limit, and the second is over the 12 mV that the sense pair
was sized for.

The read_access testbench runs with trtol=1 and steps of up to 100 ps, in
place of 20 ps steps at the default trtol. That setting moved the access at
ss_cold from 3.13 to 3.15 ns, the split from 322 to 319 mV and the read
energy at tt from 4.47 to 4.49 pJ. The checkerboard takes steps of up to
200 ps and the power-down current bench steps of up to 1 ns.

The CPU time of each bench in the same run is given below. Each ngspice run
has one thread, so the time from its start to its end is its CPU time.

+-----------------------+------+-------------+
| Bench                 | Runs | CPU-minutes |
+=======================+======+=============+
| checkerboard          | 5    | 71.4        |
+-----------------------+------+-------------+
| read_access           | 15   | 37.4        |
+-----------------------+------+-------------+
| model                 | 5    | 14.4        |
+-----------------------+------+-------------+
| pd_current            | 2    | 5.7         |
+-----------------------+------+-------------+
| bist_flow             | 1    | 3.1         |
+-----------------------+------+-------------+
| sa_offset             | 30   | 1.7         |
+-----------------------+------+-------------+
| snm                   | 35   | 0.4         |
+-----------------------+------+-------------+
| column and its fault  | 4    | 0.5         |
+-----------------------+------+-------------+
| bist and its fault    | 2    | under 0.1   |
+-----------------------+------+-------------+

The whole run took 68.2 minutes of wall time and 133.4 CPU-minutes of user
time, against the 120 minutes and 180 CPU-minutes allowed. A checkerboard
run took about 14 to 16 CPU-minutes, against its time-out of 40 minutes.
The bitcell fault, which did not run, adds five snm runs of a few seconds.
An earlier run held to two cores, on commit fff6211 before the model and
the self-test were added, took 58.5 minutes and 115.3 CPU-minutes.
A further run of .ci/run on commit 650586b, on six cores of this machine
(6 jobs), ended SIGNOFF PASS for the column and SIGNOFF OPEN for the macro,
with both macro faults caught, in 26 minutes of wall time.

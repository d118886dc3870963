# Westor

Westor is a 256-bit SRAM hard macro in SKY130, 16 words of 16 bits in 6T
cells, for the scratchpad of a sensor-node microcontroller that sleeps most of
the time. Each column has a latch sense amplifier that PMOS pass gates isolate
from the bitlines before its tail turns on, so the latch never discharges a
bitline. A PMOS header removes the periphery supply in power-down while the
array keeps its data on VDD. Sense enable fires from one of two taps of a
self-timed chain, FAST or SAFE, chosen by the MODE pin.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0]       MODE                   PD
   |  |  |    |      |            |                     |
 +-v--v--v----v------v--+   +-----v------------+   +----v-------------------+
 | input latches        |   | sae_chain        |   | power_control (VDD)    |
 | control: clock gate, |-->| FAST / SAFE taps |   | header, VDDP discharge |
 | PCH_N, WCLK, ACLK    |   | ISO before SAE   |   | wake delay, clamps,    |
 | predecoders          |   +--+---------------+   | QRST                   |
 +----+-----------------+      | ISO SAE           +----+-------------------+
      | PA_N PB_N              |                        | VDDP  clamps  QRST
 +----v-----------+   +--------v------------------------v------------------+
 | 16 NOR         |WL | 16 columns: 16 bitcells (VDD), precharge, write    |
 | word-line      |-->| driver, isolated latch sense amplifier, output     |
 | drivers        |   | latch and Q buffer (VDDP)                          |
 +----------------+   +-------------------------+--------------------------+
                                                v Q[15:0]
```

## Results

The table gives the worst figure of each row in one run of `.ci/run` on a
clean clone of commit abb1fa7, held to two cores (Westor Datasheet, section
11). That run ended SIGNOFF PASS on the column and SIGNOFF OPEN on the
macro, where only read_energy failed, and it stands on signoff/pending.
Every macro run holds the extracted column slice in all 16 columns, and
the other leaf cells are schematic. Offset and SNM come from the schematic.
The model row compares the real-number model, built from block runs, with
a short macro read.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| function_typical, checkerboard | 0 bits | 0 bits | all five corners, both modes, both wakes | met, extracted column |
| wake_read | at most 20 ns | 6.82 ns | fs_hot | met, extracted column |
| access_fast | at most 5.0 ns | 3.24 ns | ss_cold, 1.62 V, -40 C | met, extracted column |
| access_fast_stretch | at most 3.5 ns | 3.24 ns | ss_cold, 1.62 V, -40 C | met (stretch) |
| split_fast | at least 100 mV | 526 mV | sf_cold, 1.62 V, -40 C | met, extracted column |
| read_energy | at most 4.0 pJ | 6.37 pJ | tt | missed, on signoff/pending with its attempts |
| sa_offset_sigma | at most 15 mV | 13.36 mV | tt, 30 samples | met, schematic |
| read_snm | at least 120 mV | 333 mV | sf_cold | met, schematic |
| read_snm_mismatch | at least 40 mV | 342 mV | tt, 30 samples | met (stretch), schematic |
| pd_current | at most 1 uA | 0.330 uA | tt | met, schematic periphery, extracted column |
| pd_current_fast_hot | reported | 6.02 uA | ff_hot | reported |
| model_agreement | at most 15% | 6.51% | fs_hot | met, model from block runs against a short macro read |
| bist_routed, bist_setup_slack, bist_hold_slack | 0 violations, slack at least 0 | 0, 0.632 ns, 0.167 ns | worst of four Liberty views, 5% derate | met, stock OpenROAD flow |
| bist_bench, bist_reset, bist_restart, bist_antenna (own rows) | 0 | 0, 0, 0, 0 | Icarus, around the real-number model, and the routed self-test | met |
| wl_peak_fast (own row) | at least 0.95 of VDDP | 0.980 | ff_hot | met, extracted column |
| column_errors_ss_cold (own row) | 0 bits | 0 bits | ss_cold, 30 mismatch samples of the drawn column | met, extracted column |
| wake_current (own row) | at most 10 mA | 6.00 mA | ff_hot | met, extracted column |
| vddp_fast_read (own row) | at least 1.539 V | 1.607 V | ss_cold | met, extracted column |
| setup_errors, setup_applied, hold_applied (own rows) | 0 bits, 1.0 ns, 0.1 ns | 0 bits, 0.995 ns, 0.096 ns | every corner | met, extracted column |
| en_reset_wake, en_reset_word_line (own rows) | 0 bits, within 0.1 V | 0 bits, 9.7 mV | every corner, EN latch seeded to 1 | met, extracted column |
| reset_single_release (own row) | exactly 1 | 1 | every corner, both wakes of the setup bench | met, schematic periphery |

The five planted faults (a swapped bitcell ratio, a sense pair at minimum
length, a cut via in the column layout, the descending march elements run
ascending and a self-test that restarts under a held start) were caught.
The run took 81 minutes of wall time and 160.1 CPU-minutes on two cores,
and 204 tests passed. The drawn column slice passes DRC, LVS and its
own bench at tt, ss_cold and ff_hot (`signoff run signoff/column.toml`),
with an area of 250.6 um2 (5.11 um by 49.04 um, the bitcell 8.67 um2), and
the macro is estimated at about 7400 um2.

The FAST word line reaches full height at every corner, and the FAST
split meets its yield rule under mismatch at ss_cold, sf_cold and fs_cold
with every one of 90 column samples correct and a margin of 434 mV or more
(`make yield-rule` on commit f9e42f2, Westor Column Under Mismatch). Two
held-off dummies on SNB match those of SN, so the sense amplifier
schematic's systematic offset is -0.37 to 0.17 mV at the range crossings.
Two items stand on signoff/pending: the read energy at tt (6.37 pJ against
4 pJ) and a SAFE split only about 58 mV above FAST's against the 100 mV of
the plan. Westor Datasheet, section 12, gives these limits and advises
FAST. PD must be held high for 10 ns after VDD has reached its
level at power-on (Westor Datasheet, section 6). The datasheet is
doc/datasheet.rst and the self-test is described in doc/self_test.rst.

## Set-up and use

The project needs the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Icarus
Verilog, the OpenROAD flow scripts under `$FLOW_HOME` and `signoff`, the
project's sign-off tool (`signoff help`). The last line of a
sign-off run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands on the pending list.

On a fresh machine, these two commands build the netlists, the column layout
and a Python venv for the measurements. The first runs a typical write and
read of the macro (read_access at tt on the extracted column), says whether
every word read back what was written, prints its figures and exits 0 when
the macro works, whatever row is still pending. The second runs the tests.

```
make typical
make test
```

`make signoff` runs the whole sign-off, as CI does with `.ci/run`, with one
job a core and 2.5 GB of memory a job. Longer design runs are make targets
with recorded results: `make energy-split` (read energy by block), `make
yield-rule` (the FAST split's yield rule, the column bench under 30
mismatch samples at ss_cold, sf_cold and fs_cold with the offset and the
floor at each), `make wl-pulse-mismatch` (the FAST word-line window of a
reduced macro under 30 mismatch samples), `make crossings` (each block's
bench at the crossings of the supply and temperature ranges), `make bist` (the self-test bench, its reset test and its
flow), `make
layout-plot` (the plot of the column slice) and `make bist-parameters` (the
self-test bench's model parameters from the model bench at tt).

## Files

The folders hold the following.

| Folder | Contents |
|--------|----------|
| xschem/ | leaf and gate schematics with their symbols, typed out once by xschem/place.py |
| layout/ | Magic script of the column slice and its plot |
| spice/ | hand-written column, wire loads and macro |
| bench/ | ngspice decks, their harness, and the stimulus generator bench/stimulus.py with its outputs |
| measure/ | Python measurements of access, split, energy, SNM, the checkerboard and the setup and seeded wake |
| model/ | real-number SystemVerilog model of the macro and its parameter bench |
| rtl/, tb/ | march C- self-test logic, its Icarus bench and its reset test |
| flow/ | OpenROAD flow configuration, constraints and script of the self-test |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | tests of the measurements and of the stimulus, and the planted faults |
| doc/ | datasheet, design review, changes to the plan, design failure notes |

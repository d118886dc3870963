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

The table gives the worst figure of each row over its corners, from one run
of `signoff run signoff/westor.toml` on this machine (verdict SIGNOFF OPEN,
34 minutes with six runs at once). Every figure comes from ngspice on the schematic
netlists: xschem leaf cells under the hand-written column and macro SPICE,
with estimated wire loads. No layout has been drawn or extracted and the
real-number model is not built, so no figure comes from an extracted layout
or from the model.

| Row | Limit | Worst figure | Where | Status |
|-----|-------|--------------|-------|--------|
| function_typical | 0 bits | 0 bits | tt, both modes and both wakes | met |
| checkerboard | 0 bits | 0 bits | all five corners | met on the schematic |
| wake_read | at most 20 ns | 15.02 ns | fs_hot | met on the schematic |
| access_fast | at most 5.0 ns | 2.15 ns | ss_cold, 1.62 V, -40 C | met on the schematic |
| access_fast_stretch | at most 3.5 ns | 2.15 ns | ss_cold, 1.62 V, -40 C | met (stretch) |
| split_fast | at least 100 mV | 299 mV | sf_cold | met on the schematic |
| read_energy | at most 4.0 pJ | 7.31 pJ | tt | missed, on signoff/pending |
| sa_offset_sigma | at most 15 mV | 7.83 mV | tt, 30 samples | met |
| read_snm | at least 120 mV | 333 mV | sf_cold | met |
| read_snm_mismatch | at least 40 mV | 320 mV | tt, 30 samples | met (stretch) |
| pd_current | at most 1 uA | 0.171 uA | tt | met |
| pd_current_fast_hot | reported | 6.28 uA | ff_hot | reported |
| model_agreement, bist rows | | none | | not built, on signoff/pending |

The rows that the specification asks for on the extracted column still run
on the schematic, and signoff/pending lists them and every part not built.
The datasheet is doc/datasheet.rst.

## Set-up and use

The project needs the SKY130 kit under `$PDK_ROOT`, xschem, ngspice and
`signoff`, the project's sign-off tool (`signoff help`). The last line of a
sign-off run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands on the pending list.

On a fresh machine, these two commands build the netlists and a Python venv
for the measurements. The first runs a typical write and read of the macro
(read_access at tt), the second runs the tests.

```
make typical
make test
```

`make signoff` runs the whole sign-off, as CI does with `.ci/run`.

## Files

The folders hold the following.

| Folder | Contents |
|--------|----------|
| xschem/ | leaf schematics, typed out by xschem/draw.py from the device tables in xschem/cells.py |
| spice/ | hand-written column, wire loads and macro |
| bench/ | ngspice decks, their harness, and the stimulus generator bench/stimulus.py with its outputs |
| measure/ | Python measurements of access, split, energy, SNM and the checkerboard |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | tests of the measurements and of the stimulus |
| doc/ | datasheet, design review, changes to the plan, design failure notes |

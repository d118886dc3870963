====================================
Westor EN Reset Under a Seeded Wake
====================================

1 Testbench
===========

The EN latch is reset by QRST from PD rise until the wake delay ends, so a
wake with CLK parked high, which leaves every input latch closed, starts no
access. In these runs the input latches woke holding what they held before
the power-down, and the EN latch then holds 0 because EN is low at the edge
before PD rises, so a plain wake cannot show whether the reset works. The
wake of the setup testbench therefore seeds the latch. An NMOS of the testbench
(sky130_fd_pr__nfet_01v8, 0.84 um, its gate driven through
sky130_fd_sc_hd__buf_2 from a PWL source of its own) holds the latch's storage node
(x, the inverse of en_l) at VSS from 1 ns before PD falls until 3.3 ns
after. That is the state of a latch that wakes holding 1, and only the
reset keeps en_l low while it lasts. The seed is released before QRST falls,
and the testbench fails its run if the node was not held low, if VDDP was
under 80% of VDD at the release, or if QRST had already fallen.

The pins carry a write of 0xFFFF into row 6 (which holds 0xC3A5) with EN
low from the last access before the power-down, and EN rises over it once
CLK is parked high. The latches keep that write through the 7 ns
power-down, so a false access in the wake writes row 6. After the wake both
kept words are read, and the testbench prints their wrong bits
(wake_errors) and the highest word line from PD release to the first access
(wl_max_wake_v). It is a directed testbench: the seed is a device of the
deck, and the macro is not changed.

2 Runs
======

The following table gives the figures of `signoff sim signoff/westor.toml
setup --corner tt` on commit 229242f, on the macro and on a copy of it
whose EN latch XLEN has its reset input tied to VSS in place of qrst (one
line of the macro's SPICE changed, in a copy outside the repository). Both runs hold the
extracted column, with the other leaves on the schematic.

+-------------------------+-----------+------------------+
| Figure                  | Macro     | No EN reset      |
+=========================+===========+==================+
| wake_errors             | 0 bits    | 8 bits           |
+-------------------------+-----------+------------------+
| wl_max_wake_v           | 3.7 mV    | 1.83 V           |
+-------------------------+-----------+------------------+
| en_seed_node_v          | 32 mV     | 0.2 mV           |
+-------------------------+-----------+------------------+
| seed_to_reset_ns        | 1.53 ns   | 1.52 ns          |
+-------------------------+-----------+------------------+

Without the reset, en_l rises with VDDP under the seed and stays high after
it until CLK falls and the latch opens. Word line 6 rises to VDDP when the
clamps release and stays high until CLK falls, which writes 0xFFFF into
row 6. The run fails both
en_reset_wake and en_reset_word_line, so the testbench catches the missing
reset. The seed is released 0.86 ns before QRST falls at ff_hot, the
shortest of the five corners (Westor Datasheet, section 6).

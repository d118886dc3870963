=====================
Westor Design Review
=====================

1 Scope
=======

The plan of the macro was reviewed against the specification by reading and
arithmetic before any design work, and again after the changes listed in
Westor Changes to the Architecture Plan. Each finding below keeps its failing
case, its severity, the fix or the reason for none, and the run that covers
it. A run marked "none yet" has not been built.

2 Findings on the first plan
============================

The following table holds the findings on the first plan.

+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| No. | Failing case                     | Severity    | Fix                              | Covering run                     |
+=====+==================================+=============+==================================+==================================+
| R1  | D switching at the falling edge  | Breaks      | Transparent latches on A, D, WE  | checkerboard (inputs switch at   |
|     | drives a bitline while the old   | function    | and EN close at the rising edge  | the falling edge, descending     |
|     | word line is high at ss_cold, and|             | and reopen after the word line   | passes) and read_access (inputs  |
|     | a descending address step opens  |             | and write clock have fallen      | at the hold time), every corner  |
|     | word 0 on the ungated predecoder |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R2  | One SAE net on the isolation     | Costs       | sae_chain raises ISO before SAE  | read_access prints bl_dip_mv,    |
|     | gates and the tail lets the      | margin      | and lowers it after SAE (ISO is  | the largest dip of the high      |
|     | latch pull a bitline about 0.3 V |             | the OR of the tap and SAE)       | bitline from ISO closing to      |
|     | at ff_hot                        |             |                                  | precharge, every corner          |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R3  | A 1 us checkerboard costs 30 to  | Breaks CI   | One checkerboard a corner, 96    | checkerboard timed with signoff  |
|     | 60 CPU-minutes, ten of them      |             | accesses and two power-downs at  | sim, and CI wall time (Westor    |
|     | overrun CI                       |             | a 50 ps step, Q loads are        | Datasheet, section 11)           |
|     |                                  |             | inverter inputs                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R4  | The cell reads about 50 uA at    | Costs       | Short FAST tap, energy budget on | split_fast every corner,         |
|     | ss_cold, so the split and        | margin      | the real swing, model split      | read_energy at tt, and the       |
|     | restore energy were far off      |             | clipped                          | model's clipped split at every   |
|     |                                  |             |                                  | corner (Westor Model, section 3) |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R5  | Leakage alone barely moves VDDP  | Breaks the  | An always-on NMOS discharges     | checkerboard prints              |
|     | in 100 ns, so the wake rows pass | test        | VDDP from the second tap of the  | vddp_min_pd1_v, vddp_min_pd2_v   |
|     | without a real wake              |             | PD chain until PD falls          | and wl_max_wake1_v, 2, every     |
|     |                                  |             |                                  | corner                           |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R6  | Q clamps fight live Q buffers at | Costs       | QRST resets the output latches   | checkerboard powers down with    |
|     | entry and through the wake,      | margin      | at PD rise and is held until the | half the Q bits high and prints  |
|     | drawing 2 to 8 mA                |             | wake delay ends. The clamps turn | q_max_pd1_v, q_max_pd2_v and the |
|     |                                  |             | on after the header is off       | supply peaks at entry and wake   |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R7  | The model's access time left out | Breaks a    | The model's tap delay is taken   | model at every corner: CLK to    |
|     | 0.3 ns from the CLK pin          | row         | from the CLK pin                 | SAE is built from the decode and |
|     |                                  |             |                                  | tap block runs, and              |
|     |                                  |             |                                  | model_agreement is at most 6.7%  |
|     |                                  |             |                                  | (Westor Model, section 3)        |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+

3 Findings of the second reading
================================

A second reading of the plan found the cases below. Each is kept as a case
of the project's own, and the table says how it stands.

+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| No. | Failing case                     | Severity    | Fix                              | Covering run                     |
+=====+==================================+=============+==================================+==================================+
| D1  | A wake with CLK parked high      | Breaks      | The EN latch is reset by QRST    | checkerboard's second wake holds |
|     | leaves the closed input latches  | function    | until the wake delay ends, so a  | CLK high through the clamp       |
|     | at random, and an EN of 1 starts |             | latch closed by a high CLK keeps | release with EN = 1, WE = 1 and  |
|     | an access onto low bitlines      |             | 0                                | D = 0xFFFF on the pins           |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| D2  | PD raised with EN low just after | Breaks      | PD and MODE may change only      | checkerboard switches PD and     |
|     | the edge that took a write cuts  | function    | after a rising edge that took EN | MODE 0.2 ns after an idle edge.  |
|     | that write                       |             | low and before the next that     | A change during an access is     |
|     |                                  |             | takes EN high                    | outside the rule and not run     |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| D3  | The bitline split at SAE counts  | Breaks a    | split_mv is the smaller of the   | read_access, every corner. The   |
|     | swing that the isolated latch    | row         | bitline split at SAE and the     | model prints its own split       |
|     | never receives                   |             | sense-node split at SAE 25 %     | beside it                        |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| D4  | No bench applies the setup time, | Breaks      | Address setup must cover the     | setup testbench, every corner:   |
|     | and an ungated predecoder still  | function    | ungated predecoder settling      | each input valid only inside the |
|     | settling opens the old row       |             | before the gated one fires       | quoted 1.0 ns setup and 0.1 ns   |
|     |                                  |             |                                  | hold at the pins, 0 wrong bits   |
|     |                                  |             |                                  | (Westor Datasheet, section 6)    |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| D5  | The planned model has no energy  | Breaks a    | Energy per read and per write    | model at every corner prints     |
|     | figure                           | requirement | from block runs, printed beside  | energy per read and per write    |
|     |                                  |             | read_energy                      | beside the transistors' read     |
|     |                                  |             |                                  | (Westor Model, section 3)        |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+

4 Findings on the changed plan
==============================

The changes C1 to C7 were reviewed by reading and arithmetic against the
specification and the plan, with no simulation. The findings and how they
stand are listed below.

+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| No. | Failing case                     | Severity    | Fix                              | Covering run                     |
+=====+==================================+=============+==================================+==================================+
| F1  | 4 um pass gates load ISO about   | Breaks a    | Narrower pass gates and a lighter| read_energy at tt. The row is    |
|     | four times more, and the read    | row         | sense node were tried. The row   | missed and listed on             |
|     | energy passes 4 pJ               |             | is still missed (Westor Read     | signoff/pending with its figure  |
|     |                                  |             | Energy Attempts)                 |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F2  | The pass-gate lag comes off the  | Costs       | The FAST tap was lengthened to   | split_fast at every corner       |
|     | split that the latch sees, about | margin      | six stages. The split is taken   |                                  |
|     | 100 to 130 mV at ss_cold         |             | as the row defines it            |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F3  | SN and SNB of an extracted       | Breaks a    | Label SN and SNB in the column   | read_access and the model's      |
|     | column get generated names, so   | test        | layout                           | column run probe SN and SNB on   |
|     | the split probe cannot run       |             |                                  | the extracted column at every    |
|     |                                  |             |                                  | corner                           |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F4  | Hold scales with the corner, so  | Breaks a    | read_access switches its inputs  | read_access at every corner, and |
|     | 0.1 ns at ff_hot can be 0.25 ns  | row         | 0.1 ns after the clock source    | the setup testbench at every     |
|     | at ss_cold                       |             | edge at every corner, so a hold  | corner, which gives every input  |
|     |                                  |             | over that fails the run          | at most the quoted 0.1 ns of     |
|     |                                  |             |                                  | hold at the pins (Westor         |
|     |                                  |             |                                  | Datasheet, section 6)            |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F5  | PD raised 0.1 ns before an edge  | Breaks      | EN must be low at every rising   | checkerboard keeps EN low from   |
|     | that takes a write cuts that     | function    | edge from one cycle before PD    | the edge before PD rises to the  |
|     | write                            |             | rises until the wake time after  | first access after the wake      |
|     |                                  |             | PD falls (Westor Datasheet,      |                                  |
|     |                                  |             | section 6)                       |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F6  | No run seeds the EN latch to 1   | Breaks a    | A directed wake with the EN      | setup testbench's wake, every    |
|     | at wake, so removing the EN      | test        | latch seeded to 1 through the    | corner: EN latch seeded to 1, 0  |
|     | reset passes                     |             | clamp release                    | wrong bits, word lines under 8   |
|     |                                  |             |                                  | mV. Without the EN reset (a      |
|     |                                  |             |                                  | copy, tt) it read 8 wrong bits   |
|     |                                  |             |                                  | and a word line at 1.81 V        |
|     |                                  |             |                                  | (Westor EN Reset Under a Seeded  |
|     |                                  |             |                                  | Wake)                            |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F7  | A first read at 19.8 ns gives    | Breaks a    | The first read after each wake   | checkerboard (6.8 ns after       |
|     | data after 20 ns                 | test        | is at the first edge after the   | release in both wakes)           |
|     |                                  |             | longest wake time, 6.8 ns after  |                                  |
|     |                                  |             | release                          |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F8  | A small discharge device leaves  | Breaks a    | The discharge NMOS is 8 um.      | checkerboard prints              |
|     | VDDP charged at wake             | test        | VDDP is printed in each          | vddp_min_pd1_v and               |
|     |                                  |             | power-down                       | vddp_min_pd2_v                   |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F9  | A wake delay of minimum          | Costs       | Long-channel stages (L = 1 um)   | checkerboard CPU time            |
|     | inverters adds 240 to 400        | margin      | give the delay in 6 stages       |                                  |
|     | devices                          |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| F10 | The model split omits the pass   | Breaks a    | Model split taken to ISO closing | model at every corner prints     |
|     | gate lag                         | test        | less the lag from a block run    | both splits. The model's runs 7  |
|     |                                  |             |                                  | to 207 mV above the macro's, so  |
|     |                                  |             |                                  | the lag is not taken off and the |
|     |                                  |             |                                  | model's X threshold is           |
|     |                                  |             |                                  | optimistic by that much (Westor  |
|     |                                  |             |                                  | Model, section 4)                |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+

5 Findings on the second revision
=================================

The second revision of the plan moves the word-line release to the selected
tap, closes ISO after the word line has fallen, gates the SAFE extension,
stages the header turn-on and draws the column slice. Its review worked cases
through the revised plan and the first cut's runs. The findings and how they
stand are listed below.

+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| No. | Failing case                     | Severity    | Fix                              | Covering run                     |
+=====+==================================+=============+==================================+==================================+
| R8  | The energy table rebuilt from    | Breaks a    | The tap ends the word line       | read_energy at tt in signoff/    |
|     | the first cut's sizes comes to   | row         | through ACLK, the data latches   | westor.toml on the extracted     |
|     | about 6.4 pJ, and the first      |             | close only in writes, and the    | column, and make energy-split    |
|     | cut's structure at minimum       |             | isolation gates, output latch,   | for the block split on the       |
|     | widths to about 4.4 pJ           |             | precharge and drivers are        | schematic (Westor Read Energy    |
|     |                                  |             | lighter                          | Attempts, attempts 4 onward)     |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R9  | The CPU table of the plan sums   | Breaks CI   | The checkerboard runs at a 7 ns  | the CPU minutes of each bench    |
|     | to about 320 CPU-minutes, 160    |             | period (838.7 ns in all) with    | and of one CI run held to two    |
|     | minutes on a 2-core machine      |             | steps of up to 200 ps, the read  | cores (Westor Datasheet, section |
|     |                                  |             | bench uses trtol=1 and 100 ps    | 11): 146.9 CPU-minutes and 76.2  |
|     |                                  |             | steps, and faults aim at the snm | minutes of wall time on commit   |
|     |                                  |             | bench and the column's LVS       | b8488cb, with the model, the     |
|     |                                  |             |                                  | self-test, the setup testbench   |
|     |                                  |             |                                  | and four faults                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R10 | CI ran six jobs on any machine,  | Breaks CI   | .ci/run sets the jobs from the   | .ci/run held to two cores chose  |
|     | so on two cores every            |             | cores and from 2.5 GB of memory  | 2 jobs, and its longest run, a   |
|     | checkerboard passed its          |             | a run, and each bench's time-out | checkerboard, took 14.7 minutes  |
|     | 40-minute time-out               |             | covers one run on one core       | against its 40 (commit b8488cb)  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R11 | The leaf schematics are typed    | Costs       | Every leaf is an xschem          | a netgen match of each leaf's    |
|     | out by a script, with no wires   | margin      | schematic with wires and a       | flattened netlist against the    |
|     | and a stale junction table       |             | symbol, built from inverter,     | previous one (13 of 13 matched), |
|     |                                  |             | NAND and NOR gate schematics,    | and the column's LVS in          |
|     |                                  |             | typed out once by xschem/        | signoff/column.toml              |
|     |                                  |             | place.py, with the kit symbols'  |                                  |
|     |                                  |             | own junction expressions         |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+

6 Findings on a replica-row window
==================================

After two attempts on the FAST word-line window failed (Narrow FAST split at
the slow corner, sections 4 and 5), a change C8 was proposed: a replica row
(a replica predecoder gate on ACLK, a replica NOR driver, a replica word
line loaded like a real row and three replica cells holding 0 on a replica
bitline) whose bitline edge ends the FAST window in place of the two delay
inverters of sae_chain. A reviewer who had only the specification, the
plan and the change worked cases through it by hand, with no simulation.
The findings are listed below. S1 and S2 show that the change as proposed
grows the tt swing and the read energy, and S7 that it would cut writes at
sf_cold, so C8 was not built, and the narrow FAST split stays on
signoff/pending.

+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| No. | Failing case                     | Severity    | Fix                              | Covering run                     |
+=====+==================================+=============+==================================+==================================+
| S1  | The path from the replica trip   | Costs       | None within C8. Feeding the trip | none: C8 is not built            |
|     | to the word line's fall (trip    | energy      | into the gated predecoder as a   |                                  |
|     | inverter, a second stage, NAND2, |             | fourth input removes two gates,  |                                  |
|     | the ACLK gate, the gated NAND3   |             | and K must then be chosen from   |                                  |
|     | and the NOR fall) is not         |             | the measured swing               |                                  |
|     | tracked. At tt it takes at least |             |                                  |                                  |
|     | 0.19 ns, in which a real bitline |             |                                  |                                  |
|     | falls about 0.47 V more, so the  |             |                                  |                                  |
|     | tt swing grows from 555 mV to    |             |                                  |                                  |
|     | 0.77 V or more                   |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S2  | With the replica's own word line | Breaks a    | None within C8. The 0.49 pJ      | none: C8 is not built            |
|     | and a full-swing replica bitline | row         | still missing must come from     |                                  |
|     | (0.25 pJ), the read energy at tt |             | other nets (Q loads, ISO and     |                                  |
|     | comes to 4.26 to 4.52 pJ even at |             | SAE)                             |                                  |
|     | the ideal swing                  |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S3  | The replica NAND3 drives one NOR | Costs       | Load the replica NAND3 with      | none: C8 is not built            |
|     | and the real one four, so the    | margin      | three dummy NOR inputs and the   |                                  |
|     | replica word line leads by about |             | same wire                        |                                  |
|     | 75 ps at tt and 125 ps at        |             |                                  |                                  |
|     | ss_cold                          |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S4  | A replica bitline of wire and 16 | Costs       | Load it with a copy of the       | none: C8 is not built            |
|     | junctions lacks the sense node,  | margin      | column's bitline periphery,      |                                  |
|     | pass gate, write driver and      |             | drawn in the slice               |                                  |
|     | precharge drains of a real       |             |                                  |                                  |
|     | bitline, so it runs 1.3 to 1.5   |             |                                  |                                  |
|     | times fast                       |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S5  | Replica cells with the storage   | Costs       | Tie the opposite node to VDD so  | none: C8 is not built            |
|     | node tied to VSS have no read    | margin      | that the cell's own pull-down    |                                  |
|     | bump and no body effect, and are |             | holds 0                          |                                  |
|     | 1.35 to 1.75 times stronger than |             |                                  |                                  |
|     | real cells                       |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S6  | The replica does not see the     | Costs       | Six replica cells on a double    | none: C8 is not built            |
|     | read cell's own mismatch, which  | margin      | replica bitline, S3 to S5 fixed, |                                  |
|     | sets the present spread, and its |             | the target set from the read     |                                  |
|     | three-cell average adds a window |             | cell's spread                    |                                  |
|     | sigma shared by all 16 columns.  |             |                                  |                                  |
|     | At the tracked point the ss_cold |             |                                  |                                  |
|     | split is about 244 mV with a     |             |                                  |                                  |
|     | sigma near 77 mV, worse than now |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S7  | ACLK runs in writes, so an       | Breaks      | Qualify the replica predecoder   | none: C8 is not built            |
|     | unqualified replica ends the     | function    | gate with the latched read       |                                  |
|     | write word line after 0.5 to 0.9 |             |                                  |                                  |
|     | ns at sf_cold, under the 1 ns a  |             |                                  |                                  |
|     | cell needs to flip there         |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S8  | The SAFE extension was sized for | Costs       | State SAFE by its split or       | none: C8 is not built            |
|     | the present window, so SAFE over | margin      | lengthen the extension           |                                  |
|     | FAST falls to 1.4 to 1.6         |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S9  | A model that keeps the tap's     | Breaks a    | A replica block run per corner   | none: C8 is not built            |
|     | gate delay as the pulse is off   | test        | in the model bench               |                                  |
|     | by 11 to 18% at ss_cold          |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S10 | The column testbench drives a    | Breaks a    | Put the replica row in the       | none: C8 is not built            |
|     | fixed pulse, so its mismatch     | test        | column testbench and its         |                                  |
|     | runs would no longer test the    |             | mismatch draw                    |                                  |
|     | macro's window                   |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| S11 | The replica adds about 3% of the | Costs       | Lump the dummy gate pairs and    | none: C8 is not built            |
|     | macro's devices, 3 to 4 CPU-     | margin      | rebase the budget on a measured  |                                  |
|     | minutes of CI, near the 180 CPU- |             | run                              |                                  |
|     | minute cap                       |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+

7 Findings on the third revision
================================

The third revision of the plan raises the FAST word line to full height,
judges the FAST split by a yield rule under mismatch and builds the model
from block runs. A reviewer who had only the specification, the revised
plan and the records of the landed design worked cases through them by
reading and arithmetic. R12 to R17 are findings on the plan, and R18 to R20
on the landed design read against its records, its logic and its model.
The findings and how they stand are listed below.

+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| No. | Failing case                     | Severity    | Fix                              | Covering run                     |
+=====+==================================+=============+==================================+==================================+
| R12 | The FAST word line peaked at 77% | Breaks      | A 20/4 um NOR, an 8/10 um gated  | row wl_peak_fast at every corner |
|     | of VDDP at ss_cold and 68% at    | function    | predecoder, a 10/12 um ACLK gate | in CI; make wl-pulse-mismatch at |
|     | sf_cold, so the split followed   | (yield)     | and a FAST window of two L =     | ss_cold, sf_cold and fs_cold     |
|     | each cell's threshold: a sigma   |             | 0.15 um inverters, so the word   | (Westor Word-Line Pulse Under    |
|     | of 79 mV about 288 mV in the     |             | line reaches full height with    | Mismatch); row                   |
|     | macro at ss_cold, and the column |             | its rise under about a third of  | column_errors_ss_cold (30        |
|     | failed 6 of 30 samples           |             | the window (Full-height FAST     | samples) in CI; make yield-rule  |
|     |                                  |             | word line: swallowed and         | on commit d27d201 (Westor Column |
|     |                                  |             | stretched)                       | Under Mismatch, section 7)       |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R13 | The first yield rule passed a    | Breaks      | Every sample must read           | make yield-rule on commit        |
|     | set with one wrong read, counted | function    | correctly, and reads of 0 and of | d27d201: 90 samples, no read     |
|     | 256 reads, ignored the sigma's   | (yield)     | 1 are judged apart with a factor | error, margins 236.4 to 692.0    |
|     | own error and the reads of 0     |             | of 6.0 against the floor of the  | mV; on commit f9e42f2 with the   |
|     | after 1 that failed at 68 to 78  |             | nominal slice at each corner.    | SNB dummies: no read error,      |
|     | mV                               |             | The reads of 0 failed because    | margins 434.0 to 679.5 mV;       |
|     |                                  |             | the sense-pair dummies loaded SN | window sweeps of the nominal     |
|     |                                  |             | alone. They are held off, and    | slice at ss_cold on commits      |
|     |                                  |             | since commit 40e0c2f SNB carries | 2c133f5 and 40e0c2f              |
|     |                                  |             | two matching dummies (Reads of 0 |                                  |
|     |                                  |             | Taken as 1; Systematic offset    |                                  |
|     |                                  |             | from the held-off dummies)       |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R14 | A dummy word line that starts    | Breaks      | The dummy word line is not built | none, because it is not built    |
|     | the FAST tap closes a loop of    | function    |                                  |                                  |
|     | seven inversions that opens the  |             |                                  |                                  |
|     | row two to four times in a read  |             |                                  |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R15 | Extra bitline swing costs 0.44   | Breaks a    | Attempts on the third revision,  | make energy-split and            |
|     | pJ a volt, not 0.15, so a full-  | row         | each with its block split and    | read_access at tt for attempts 7 |
|     | height word line takes the read  |             | yield margin; the row stays      | and 8 (Westor Read Energy        |
|     | from 4.49 to about 5.1 pJ or     |             | pending with its best figure     | Attempts, section 6);            |
|     | more                             |             |                                  | read_energy on signoff/pending   |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R16 | The isolation PMOS stops passing | Breaks a    | ISO is timed per tap after the   | read_access prints               |
|     | near a 0.65 V sense-node split,  | row         | word line falls, and SAE follows | node_split_fast_mv and           |
|     | so neither ISO at 10% of the     |             | it. The model clips its split at | node_split_safe_mv at every      |
|     | bitline split nor a SAFE split   |             | the ceiling of its column run.   | corner; the SAFE margin stands   |
|     | of twice FAST's can be met       |             | With the full-height window the  | on signoff/pending as            |
|     |                                  |             | FAST split sits near the         | westor_safe_split; read_access   |
|     |                                  |             | ceiling, and SAFE adds only      | on twelve copies at ss_cold,     |
|     |                                  |             | about 60 mV. Weaker, later and   | nine of which read correctly,    |
|     |                                  |             | low-threshold isolation gates on | two of those also at sf_cold and |
|     |                                  |             | copies reached at most 94 mV     | fs_cold; SPLIT_CLIP of the       |
|     |                                  |             | (SAFE split short of FAST's by   | model's column run               |
|     |                                  |             | 100 mV)                          |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R17 | Thirty column samples at three   | Breaks CI   | The yield rule and the window's  | make yield-rule (49.0 CPU-       |
|     | corners and the offsets would    |             | mismatch run are make targets.   | minutes on four cores); the      |
|     | take CI to about 181 CPU-        |             | CI runs the column's 30 samples  | window figures beside their run  |
|     | minutes, the column bench did    |             | at ss_cold and the word-line     | in the column testbench; the CPU |
|     | not see the tap, and the         |             | peak row. The column's window,   | minutes of the CI run held to    |
|     | narrowest of 30 macro samples is |             | ISO and SAE are set from the     | two cores (Westor Datasheet,     |
|     | only about 2 sigmas narrow       |             | macro's run at 3.1 sigmas narrow | section 11)                      |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R18 | The model's access terms came    | Costs       | Parameters from block runs of    | model_agreement at every corner  |
|     | from a run of nearly the whole   | margin      | the decode path, the column, the | with the signed access and split |
|     | macro, it gave no X on setup,    |             | sense amplifier with its output  | errors printed (commit 9fb6f31:  |
|     | hold or CLK X, and it fell back  |             | latch, the tap chain and the     | -2.1 to -6.7%, +7 to +207 mV);   |
|     | to stale default parameters      |             | power-down. X on the pin rules,  | tests/test_model.py for setup,   |
|     |                                  |             | no default parameter, and a SAFE | hold, CLK X and each missing     |
|     |                                  |             | check that reads a word Q does   | parameter                        |
|     |                                  |             | not hold (Westor Model)          |                                  |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R19 | With start held high the         | Breaks      | busy falls with done, after the  | make bist on commit 0c8a655      |
|     | self-test restarted at the edge  | function    | last compare, and a test starts  | (Westor Self-Test, section 5):   |
|     | where the last read was          |             | only on a start that has been    | the held_start case of the bist  |
|     | compared, so done never rose and |             | low since the previous one       | bench (done 1, fail 1, fail_addr |
|     | a fault seen only by the last    |             | began, so a held start keeps     | 15, kept over 40 held cycles, 0  |
|     | read was lost. The reset test    |             | done, fail and fail_addr         | wrong verdicts); the reset test  |
|     | never reset a running test       |             | (Self-test restart under a held  | with a reset a quarter period    |
|     |                                  |             | start)                           | after an edge in a running test  |
|     |                                  |             |                                  | and a second test to done        |
|     |                                  |             |                                  | (restart_failures 0,             |
|     |                                  |             |                                  | unknown_outputs 0); the flow     |
|     |                                  |             |                                  | report with setup and hold each  |
|     |                                  |             |                                  | the worst of four views (0.632   |
|     |                                  |             |                                  | and 0.167 ns) and 0 antenna      |
|     |                                  |             |                                  | violations (row bist_antenna);   |
|     |                                  |             |                                  | the planted fault                |
|     |                                  |             |                                  | bist_held_start_restarts         |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+
| R20 | Runs in the records cited        | Costs       | The checkerboard's first read    | checkerboard at ss_cold on       |
|     | commits that are not on main,    | margin      | after each wake is at the first  | commit 0c8a655 (wake_read 6.76   |
|     | the datasheet gave wake reads at |             | edge after the wake time, 6.8 ns | ns in both wakes) and at every   |
|     | 9.8 and 15 ns where the stimulus |             | after PD falls, which is the     | corner in the CI run held to two |
|     | gave 13.8 and 12.5 ns, and no    |             | first edge after the wake time   | cores (Westor Datasheet, section |
|     | testbench read at the wake time  |             | of every corner (Westor          | 11); the column and window runs  |
|     |                                  |             | Datasheet, section 6). The cited | of the second revision again on  |
|     |                                  |             | runs were made again on commits  | commit 44fc73b, and the setup    |
|     |                                  |             | on main                          | and EN-reset runs on commit      |
|     |                                  |             |                                  | 229242f                          |
+-----+----------------------------------+-------------+----------------------------------+----------------------------------+

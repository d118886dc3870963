=======================================
Westor Changes to the Architecture Plan
=======================================

1 Design
========

The architecture of the macro is unchanged in its blocks, ports and budgets.
The changes below were made while building the first transistor-level cut,
and each answers a failing case found by reading the plan.

2 Changes
=========

The following table lists each change and the case that it answers.

+-----+--------------------------------------------+----------------------------------------------+
| No. | Change                                     | Case that it answers                         |
+=====+============================================+==============================================+
| C1  | The EN input latch has a reset, driven by  | A wake with CLK parked high leaves the       |
|     | the output-latch reset QRST of             | closed input latches at random values. An EN |
|     | power_control. It holds the latched EN at  | latch that came up 1 would start an access   |
|     | 0 from PD rising until the wake delay ends | onto unprecharged bitlines when the clamps   |
|     | (the same moment the word-line clamps and  | release.                                     |
|     | the Q reset release). A latch closed by a  |                                              |
|     | high CLK then keeps 0 until CLK falls and  |                                              |
|     | the latch reopens.                         |                                              |
+-----+--------------------------------------------+----------------------------------------------+
| C2  | PD and MODE may change only after a rising | A controller drops EN and raises PD just     |
|     | edge that took EN low, and before the next | after the edge that took a write. The pin    |
|     | edge that takes EN high. The checkerboard  | rule "changed only in a cycle with EN low"   |
|     | bench switches them 0.2 ns after such an   | holds, yet the write in flight loses its     |
|     | edge.                                      | word line and supply.                        |
+-----+--------------------------------------------+----------------------------------------------+
| C3  | split_fast is the smaller of the bitline   | ISO closes before SAE, so the latch holds    |
|     | split at SAE (50 %) and the sense-node     | the split of the moment the pass gates       |
|     | split at SAE 25 % (just before the tail    | closed, less their lag. The bitline split at |
|     | conducts), each signed by the data read.   | SAE overstates it.                           |
+-----+--------------------------------------------+----------------------------------------------+
| C4  | The isolation pass gates are 2 um PMOS,    | With 1 um pass gates the sense node lagged a |
|     | with a 2 um latch pair and a 1 um PMOS     | bitline falling at 4 mV/ps by about 0.4 V at |
|     | pair, so the sense node is light and       | tt, so the latch saw 60 mV of a 500 mV split.|
|     | follows the bitline. 4 um was tried and    |                                              |
|     | loaded ISO four times over.                |                                              |
+-----+--------------------------------------------+----------------------------------------------+
| C5  | The input latches close on CLK through two | At tt an input changed 0.12 ns after the CLK |
|     | gates of the control block, and D reaches  | pin was captured with its new value, because |
|     | the transmission gate through five         | the latch gates were driven by small gates.  |
|     | inverters, so that the data path is longer |                                              |
|     | than the closing path.                     |                                              |
+-----+--------------------------------------------+----------------------------------------------+
| C6  | The header drives VDDP through 400 um of   | The budget's 1.8 pC of a read taken through  |
|     | pfet_01v8_hvt and VDDP carries about 10 pF | a header alone droops VDDP by several        |
|     | of NMOS gate decoupling inside the header  | hundred mV.                                  |
|     | cell.                                      |                                              |
+-----+--------------------------------------------+----------------------------------------------+
| C7  | power_control sequences PD from three taps | Sequencing of R5 and R6 of the plan's review.|
|     | of an always-on chain. QRST (and the EN    |                                              |
|     | reset) rises with PD and falls at the end  |                                              |
|     | of the wake delay. The header turns off    |                                              |
|     | after the first tap and on right after PD  |                                              |
|     | falls. The VDDP discharge is on from the   |                                              |
|     | second tap until PD falls. The word-line   |                                              |
|     | and Q clamps are on from the second tap    |                                              |
|     | until the wake delay ends.                 |                                              |
+-----+--------------------------------------------+----------------------------------------------+

=============================
Westor Self-Test
=============================

1 Description
=============

The self-test (westor_bist) runs march C- on the Westor macro on two data
backgrounds, 0x0000 and 0x5555, whose inverses form the "1" values of each
pass. Each pass is the six elements below, 160 accesses in all, so a full
test takes 320 accesses and 322 cycles from start to done. It is
synthesisable SystemVerilog on sky130_fd_sc_hd.

A test starts at a rising edge of clk where start is high and busy is low,
provided start has been low at an edge since the previous test started (or
since reset). done, fail and fail_addr are kept until the next test starts,
so a start held high keeps the result and starts nothing. busy falls at the
edge where done rises, after the last read has been compared.

The elements of one pass are listed below.

+---------+-----------+------------+
| Element | Order     | Operations |
+=========+===========+============+
| 0       | ascending | w0         |
+---------+-----------+------------+
| 1       | ascending | r0, w1     |
+---------+-----------+------------+
| 2       | ascending | r1, w0     |
+---------+-----------+------------+
| 3       | descending| r0, w1     |
+---------+-----------+------------+
| 4       | descending| r1, w0     |
+---------+-----------+------------+
| 5       | ascending | r0         |
+---------+-----------+------------+

2 Pins
======

The pins of westor_bist are given below. Every output is a flip-flop output
clocked by the rising edge of clk, and MODE and PD of the macro are left to
the system.

+-----------------+-----------+------------------------------------------------+
| Pin             | Direction | Function                                       |
+=================+===========+================================================+
| clk             | input     | Clock, the same net as the macro's CLK         |
+-----------------+-----------+------------------------------------------------+
| rst_n           | input     | Asynchronous reset, active low                 |
+-----------------+-----------+------------------------------------------------+
| start           | input     | Starts a test when high while not busy, once   |
|                 |           | it has been low since the last test started    |
+-----------------+-----------+------------------------------------------------+
| mem_en, mem_we  | output    | EN and WE of the macro                         |
+-----------------+-----------+------------------------------------------------+
| mem_a[3:0]      | output    | A of the macro                                 |
+-----------------+-----------+------------------------------------------------+
| mem_d[15:0]     | output    | D of the macro, the expected word in reads     |
+-----------------+-----------+------------------------------------------------+
| mem_q[15:0]     | input     | Q of the macro                                 |
+-----------------+-----------+------------------------------------------------+
| busy            | output    | A test is in progress, until its last compare  |
+-----------------+-----------+------------------------------------------------+
| done            | output    | The last read has been compared                |
+-----------------+-----------+------------------------------------------------+
| fail            | output    | At least one read differed                     |
+-----------------+-----------+------------------------------------------------+
| fail_addr[3:0]  | output    | Address of the first read that differed        |
+-----------------+-----------+------------------------------------------------+

3 Timing
========

An access is launched at one rising edge, taken by the macro at the next,
and its Q is compared at the edge after that, a full period after the
access starts. The clock period is 10 ns. The constraints take the macro's
pins with the values below. The macro's setup and hold are those that its
setup testbench holds at every corner (Westor Datasheet, section 6). Its
earliest Q change has not been characterised, so Q is taken as changing
right at the edge for the hold check.

+-------------------------------+--------+
| Constraint                    | ns     |
+===============================+========+
| Period                        | 10.0   |
+-------------------------------+--------+
| Macro setup (output delay)    | 1.0    |
+-------------------------------+--------+
| Macro hold (output delay)     | 0.1    |
+-------------------------------+--------+
| Macro access (input delay)    | 5.0    |
+-------------------------------+--------+
| Q earliest change             | 0.0    |
+-------------------------------+--------+
| Clock uncertainty             | 0.1    |
+-------------------------------+--------+
| Derate, early and late        | 5%     |
+-------------------------------+--------+

The flow repairs ss_n40C_1v60 and ff_n40C_1v95 of the kit's Liberty. The
kit has no 125 C view, so the constraints take ss_n40C_1v60 and
ss_100C_1v60 for the slow corner and ff_n40C_1v95 and ff_100C_1v95 for the
fast corner, with the 5% derate on top. The routed block is timed in one
view at a time on the flow's extracted parasitics, and setup and hold are
each the worst of all four views. The final layout is then checked against
the antenna rule.

4 Coverage
==========

March C- on these two backgrounds detects stuck-at, transition and address
decoder faults and the coupling faults between words that its six elements
sensitise. Two faults inside the cell array are not covered.

A bridge between two bits of one word is seen only if the bits hold
opposite values in some read. Bits whose distance is even (bits 0 and 2,
for example) are equal in 0x0000, 0xFFFF, 0x5555 and 0xAAAA alike, so the
0x5555 background hides a bridge between them and no read shows it. Only
bridges between bits at an odd distance, adjacent bits included, are
detected.

A deceptive read-destructive fault returns the stored value on a read and
flips the cell afterwards. March C- never reads a cell twice without a
write between the reads: in elements 1 to 4 the read is followed by a write
of the same cell, and element 5 reads each cell once at the end of the
pass. The flipped value is therefore overwritten or never read, and the
fault is not detected.

5 Verification
==============

The bist bench holds eight copies of the self-test and the macro model in
one Icarus run. One is clean and each other has one fault, forced by the
testbench on the model's storage or decoded row. A case is right when done
rises, fail matches the case and fail_addr is the first faulty word. The
clean copy's accesses are also compared with march C- one by one. The model
has no default parameter, so the bench takes those of the model bench at tt
from tb/westor_bist_parameters.svh, which ``make bist-parameters`` writes
(Westor Model, section 2).

The cases are listed below. All but held_start share one start pulse of one
cycle.

+-----------------+-----------------------------------------------+---------------+
| Case            | Fault                                         | First address |
+=================+===============================================+===============+
| clean           | none                                          | none          |
+-----------------+-----------------------------------------------+---------------+
| stuck_at_0      | bit 3 of word 5 stuck at 0                    | 5             |
+-----------------+-----------------------------------------------+---------------+
| stuck_at_1      | bit 12 of word 9 stuck at 1                   | 9             |
+-----------------+-----------------------------------------------+---------------+
| transition      | bit 7 of word 2 never rises                   | 2             |
+-----------------+-----------------------------------------------+---------------+
| address_decoder | address 6 selects row 14                      | 14            |
+-----------------+-----------------------------------------------+---------------+
| coupling_down   | a rise of bit 1 in word 12 sets bit 1 of      | 3             |
|                 | word 3, seen only by a descending element     |               |
+-----------------+-----------------------------------------------+---------------+
| retention_last  | bit 0 of word 15 loses a 1 held for 40 cycles | 15            |
|                 | without a write, seen only by the last read   |               |
+-----------------+-----------------------------------------------+---------------+
| held_start      | as retention_last, with start held high       | 15            |
+-----------------+-----------------------------------------------+---------------+

Only the last read of a test, the final r0 on the 0x5555 background, waits
40 cycles on a 1 in bit 0 of word 15, so both retention cases must also
keep fail low until done rises. The held_start case must keep busy low and
done, fail and fail_addr unchanged for 40 cycles of held start after done,
and must start a new test once start has fallen and risen again.

The reset test holds the self-test alone, with start and Q unknown, and
counts the output bits that are ever unknown in reset with the clock
stopped, in reset with the clock running, and for eight cycles after it. It
then starts a test against an ideal memory, resets it a quarter period
after an edge in its first read element, starts it again after the release
and runs it to done. A check fails when the first test is not running
before the reset, the reset leaves busy, mem_en, done or fail high, or the
second test does not end with done high, fail low and busy low.

The figures below come from ``make bist`` (``signoff sim
signoff/westor.toml bist bist_flow -j 2``) on commit 0c8a655, held to one
core, against the real-number model (model/westor.sv). Slack is taken on
the routed block with the flow's extracted parasitics.

+------------------+---------------------------------+----------+
| Row              | Figure                          | Value    |
+==================+=================================+==========+
| bist_bench       | wrong verdicts                  | 0        |
+------------------+---------------------------------+----------+
| bist_reset       | unknown output bits             | 0        |
+------------------+---------------------------------+----------+
| bist_restart     | failed checks of the restart    | 0        |
+------------------+---------------------------------+----------+
| bist_routed      | router violations               | 0        |
+------------------+---------------------------------+----------+
| bist_antenna     | nets breaking the antenna rule  | 0        |
+------------------+---------------------------------+----------+
| bist_setup_slack | worst of four views, 5% derate  | 0.632 ns |
+------------------+---------------------------------+----------+
| bist_hold_slack  | worst of four views, 5% derate  | 0.167 ns |
+------------------+---------------------------------+----------+

The slack of each view in the same run is given below.

+---------------+------------+-----------+
| View          | Setup (ns) | Hold (ns) |
+===============+============+===========+
| ss_n40C_1v60  | 0.632      | 0.779     |
+---------------+------------+-----------+
| ss_100C_1v60  | 0.945      | 0.767     |
+---------------+------------+-----------+
| ff_n40C_1v95  | 3.716      | 0.167     |
+---------------+------------+-----------+
| ff_100C_1v95  | 3.688      | 0.187     |
+---------------+------------+-----------+

Against the logic before the held-start fix, the bench gave done 0 in the
held_start case after 400 cycles and 1 wrong verdict (Self-test restart
under a held start). Two faults are planted in the logic, each as a patch
that a test applies to a copy. bist_descending_ascending runs elements 3
and 4 ascending, and the bench then misses the coupling case, both
retention cases and the access order, 4 wrong verdicts. bist_held_start_restarts
starts a test on start alone, and the bench then misses the held_start
case, 1 wrong verdict. Both counts come from Icarus runs of the bench on
patched copies of commit 0c8a655.

Against the real-number model the address-decoder case was at first
missed, because the model decoded the row and reached the cells in the same
time step, before the forced fault could act. The model now decodes at the
edge and reaches the cells when the word line rises, as the macro does.

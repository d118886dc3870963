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
| start           | input     | Starts a test when taken high while not busy   |
+-----------------+-----------+------------------------------------------------+
| mem_en, mem_we  | output    | EN and WE of the macro                         |
+-----------------+-----------+------------------------------------------------+
| mem_a[3:0]      | output    | A of the macro                                 |
+-----------------+-----------+------------------------------------------------+
| mem_d[15:0]     | output    | D of the macro, the expected word in reads     |
+-----------------+-----------+------------------------------------------------+
| mem_q[15:0]     | input     | Q of the macro                                 |
+-----------------+-----------+------------------------------------------------+
| busy            | output    | A test is in progress                          |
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
kit has no 125 C view, so the routed block is then timed in one view at a
time: setup in ss_n40C_1v60 and ss_100C_1v60, hold in ff_n40C_1v95 and
ff_100C_1v95, each on the flow's extracted parasitics.

4 Verification
==============

The bist bench holds six copies of the self-test and the macro model in one
Icarus run. One is clean and each other has one fault, forced by the
testbench on the model's storage or decoded row. A case is right when done
rises, fail matches the case and fail_addr is the first faulty word. The
clean copy's accesses are also compared with march C- one by one.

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

The reset test holds the self-test alone, with start and Q unknown, and
counts the output bits that are ever unknown in reset with the clock
stopped, in reset with the clock running, and for eight cycles after it.

The flow figures come from ``make bist``, which took 2.6 CPU-minutes,
nearly all of it in the flow. The bench and the reset test were first run
against a behavioural stand-in of the model's pins. The bench and reset
figures below come from ``signoff sim signoff/westor.toml bist`` against
the real-number model (model/westor.sv). Against that model the
address-decoder case was at first missed, because the model decoded the row
and reached the cells in the same time step, before the forced fault could
act. The model now decodes at the edge and reaches the cells when the word
line rises, as the macro does, and every case is caught.

+------------------+-----------------------------+----------+
| Row              | Figure                      | Value    |
+==================+=============================+==========+
| bist_bench       | wrong verdicts              | 0        |
+------------------+-----------------------------+----------+
| bist_reset       | unknown output bits         | 0        |
+------------------+-----------------------------+----------+
| bist_routed      | router violations           | 0        |
+------------------+-----------------------------+----------+
| bist_setup_slack | ss_n40C_1v60, 5% derate     | 0.728 ns |
+------------------+-----------------------------+----------+
| bist_hold_slack  | ff_n40C_1v95, 5% derate     | 0.162 ns |
+------------------+-----------------------------+----------+

The planted fault bist_descending_ascending runs elements 3 and 4
ascending. Against the real-number model, on a patched copy, the bench then
missed the coupling case and the access order, and printed 2 wrong
verdicts.

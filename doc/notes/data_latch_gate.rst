===================================
Data latches closing late in writes
===================================

1 Failure
=========

After the data latches were given a gate of their own, which closes them only
in writes, the energy split run at tt (make energy-split) read word 0 back as
0xFFFF. The write of 0x0000 at the edge of 20 ns had taken the data of the
next cycle, which reaches the pins 0.1 ns after the clock source edge.

2 Cause and fix
===============

The data-latch gate was first formed from G and the latched WE by a NOR and
an inverter, and then by an AOI gate, so it fell one to two gates after G.
Its series PMOS also drove all 16 latches and their wire directly, and GD
fell 150 to 300 ps after G, while D arrived at the transmission gates about
0.2 ns after its pin. Shrinking the clock inverter and the G drivers for
energy had also moved G itself to 0.32 ns after the CLK pin.

The data latches now take G and GB through transmission gates that the
latched WE opens in writes, with small devices that hold them open in reads.
They close with the control latches and add no gate delay, and their gates
are still static in reads. The clock inverter and the G drivers went back to
about their first size, since they now drive six latches in a read. The next
run at tt wrote and read every word correctly.

============================
Supply surge at the wake
============================

1 Failure
=========

In the first wake bench run on the schematic, the supply current peaked at
49.6 mA at ff_hot and 39.7 mA at tt within 1 ns of PD falling, against the
limit of 10 mA at every corner.

2 Cause and fix
===============

The 400 um header was switched fully on by a strong gate buffer while VDDP
was at 0 V, so the header charged about 10 pF of NMOS decoupling and the
periphery in about 1 ns. The header was split in two. A 48 um header turns
on first and charges VDDP at its saturation current, about 6 mA at ff_hot
and 2.6 mA at ss_cold. The 400 um main header follows only after two more
stages of the always-on chain, and its gate falls through a 1 um NMOS over
about 2 ns, so it opens once VDDP is already within a few percent of VDD.

The decoupling was cut from 12 to 6 devices (about 5 pF), sized from the
read charge rather than from the space that was free. A wake bench with 4
devices and a 400 um main header gave a VDDP droop of 1.6% in a FAST read at
ss_cold, and one with no decoupling and an 800 um header gave 1.0%, so the
main header carries the read and the decoupling only holds its fastest
0.1 ns (about 0.5 pC). The same bench at every corner now peaks at 6.1 mA
(ff_hot), VDDP is within 5% of VDD at most 4.3 ns after PD falls, and the
read 9.8 ns after the release returns the stored word.

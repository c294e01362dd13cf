==========================================
busq output noise, design attempt 1
==========================================

1. Design point
===============

The node B devices of the single-ended core went to 7.5/1.5 um at 24 uA,
from 10/3 um at 35 uA. Mnq1 took 48 vbp fingers of its DC beside the np
mirror, and the input copy became 1:4. Every other block was the first cut's
schematic, with junction areas and estimated wire loads.

2. Run
======

``signoff sim signoff/busq.toml noise --corner slow_cold --at temp=85`` and
the thd bench at typ, slow_cold and fast_hot, on the schematic of that
design. The trim search chose codes f 13 and A 10 at the noise condition
(ss, 85 C, 1.08 V, cap wcs).

3. Figures
==========

The table below gives the figures of that run.

==============================  ===========  =====================
Figure                          Value        Limit
==============================  ===========  =====================
Output noise, 1 to 200 MHz      628 nA       at most 200 nA
THD at 10 uA peak, typ          -33.8 dBc    at most -35 dBc
THD at 10 uA peak, slow_cold    -32.4 dBc    at most -35 dBc
THD at 10 uA peak, fast_hot     -37.4 dBc    at most -35 dBc
Power at typ, 1.2 V             0.77 mW      at most 1.5 mW
==============================  ===========  =====================

The ten largest contributions (nA rms) were Mpb 246, Mpc2 223, Mpc1 220,
MnA2 168, MnB3 137, Mpsd 134, Mpa 128, Mnsc 127, MnB 121 and Mpr 112.

4. Why it missed
================

This is the lowest noise of the three attempts, and it still misses the row
by a factor of 3.1. It also misses the THD row, because node B's diode ran
at a gm/ID of 10 to 17 beside 0.27 pF of CB and its voltage carried an HD2
of -33 dB. The attempt was not kept. The sources and mirrors that feed
nodes B and C and the np mirror into node A make most of the noise, and
each falls only as the square root of the core current once THD fixes the
output tap's current and ratio (dynamic range budget, section 2).

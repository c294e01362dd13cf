==========================================
busq output noise, design attempt 3
==========================================

1. Design point
===============

The node B devices went to 10/2.5 um at 33 uA, so node B runs in strong
inversion, with CB back at 0.1 pF. The drain cascodes of Mnq2, MnB2, Mn5 and
MnB3 were biased from a replica of MnB. The output tap was 3 times Mnq1.
Every block was schematic, with junction areas and estimated wire loads.

2. Run
======

``signoff sim signoff/busq.toml noise --corner slow_cold --at temp=85`` and
the thd bench at the three corners, on the schematic of that design. The
trim search chose codes f 13 and A 11 at the noise condition (ss, 85 C,
1.08 V, cap wcs).

3. Figures
==========

The table below gives the figures of that run.

==============================  ===========  =====================
Figure                          Value        Limit
==============================  ===========  =====================
Output noise, 1 to 200 MHz      745 nA       at most 200 nA
THD at 10 uA peak, typ          -37.4 dBc    at most -35 dBc
THD at 10 uA peak, slow_cold    -35.2 dBc    at most -35 dBc
THD at 10 uA peak, fast_hot     -42.8 dBc    at most -35 dBc
Power at typ, 1.2 V             0.85 mW      at most 1.5 mW
==============================  ===========  =====================

4. Why it missed
================

The extra node B current that THD needs raised the noise from 628 to 745 nA,
3.7 times the row. This design meets every other row and became the base of
the kept design. The dynamic range budget (section 2) shows that with the
tap ratio and currents fixed by THD the noise falls only as
1/sqrt(core current) at constant current density, so 200 nA needs about 22
times the core current, far above the 1.5 mW of the power row.

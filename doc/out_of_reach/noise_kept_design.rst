==========================================
busq output noise, kept design
==========================================

1. Design point
===============

Node B runs at 44 uA with wider devices at the density of attempt 3, the
output tap is 3.5 times MnA2 (224 units) and CA went from 0.6 to 0.5 pF to
hold f0, which cleared the THD row at the cold crossings (design failures,
entry 16). The core was then drawn, and its lines, spines and rows were
reworked until the extraction kept node B's balance (entries 18 to 20).

2. Runs
=======

The noise bench at the noise condition (ss, 85 C, 1.08 V, cap wcs) after a
full trim search, ``signoff sim signoff/busq.toml noise --corner slow_cold
--at temp=85``, on the schematic of this design and then in the sign-off run
``signoff run signoff/busq.toml`` on the extracted core (the merged
extraction of busq_core with the bias block and input stage as schematics).

3. Figures
==========

The table below gives the figures of those runs.

=========================================  ===========  ================
Figure                                     Value        Limit
=========================================  ===========  ================
Output noise, schematic                    839 nA       at most 200 nA
Output noise, extracted core, first run    968 nA       at most 200 nA
Output noise, extracted core, drawn AS/AD  882 nA       at most 200 nA
Output noise, rebuilt bias block           975 nA       at most 200 nA
Output noise, source-switched A trim       927 nA       at most 200 nA
Output noise, Mnq1 of 67 units             905 nA       at most 200 nA
THD at 10 uA peak, typ, extracted core     -40.0 dBc    at most -35 dBc
THD at 10 uA peak, cold crossings          -36.0 dBc    at most -35 dBc
Power at typ, 1.2 V, extracted core        1.03 mW      at most 1.5 mW
=========================================  ===========  ================

4. Why it misses
================

Every internal signal scales with i_out/k, so THD holds the tap ratio k and
the tap and node B currents, and the output noise grows with k (745 to
839 nA from k = 3 to 3.5). With those fixed, the noise falls only as the
square root of the core current at constant density, so 200 nA needs about
22 times the core current. The drawn wiring adds node capacitance and the
noise rises to 968 nA, and 882 nA once the merged extraction took the
drawn junction areas and the A trim search aimed at the window's middle.
With the rebuilt bias block, whose f0 trim reaches 5% further at its top,
the sign-off run gave 975 nA at the same condition, and with the A trim's
units switched at their sources it gave 927 nA. With Mnq1's three added
units it gives 905 nA (sign-off run of 2026-12-25 on that design). The two inverting PMOS mirrors that the single-ended topology
needs are the largest sources. The fully differential variant
busq_fd removes both mirrors and meets the noise row, so the single-ended
core keeps this design with the row unmet.

=====================
busq design failures
=====================

Each entry gives what failed, its cause and the fix. Figures are from the
schematic at the typical corner unless stated.

1. Mirror ratios off by finger width
====================================

The first operating point had node C at 17 mV with Mn5 off, the output 30 uA
out of balance and the supply at 240 uA instead of about 600 uA. A 35/2 um
PMOS drawn as one finger carried about as much as a 10/2 um one, and the
sg13_lv current per micron depends on the finger width for both device types
(at equal bias a 0.3 um NMOS finger carries 4 uA/um and a 19.2 um finger
5.9 uA/um). Every mirror and current ratio is now built from fingers of one
width set with ng: 0.5 um for the bias lines, 0.3 um for the devices on
node A (the qset unit), and equal single fingers for the node B devices.
The gm/ID tables are swept at 10 um fingers, so they give bias points, not
ratios.

2. DIBL in the node B and node C mirrors
========================================

With L = 1 um, MnB3 (drain at 0.6 V) carried 22% more than the diode MnB
(0.26 V), and the PMOS mirrors at L = 0.25 um added 6%. MnB ran at 22.5 uA
instead of 30 uA, node A took the rest of Mpb's current, and the output was
33 uA out of balance. At L = 2 um the error still moved from 5% at slow_cold
to 14% at fast_hot, because the Pc mirror's input sits one VSG below a supply
that changes with the corner. The node B devices and Mn5 are now 10/3 um,
the PMOS mirrors L = 0.5 um and the vbn line L = 4 um, so MnB3 copies MnB
within 1 to 5% and vbp follows vbn at any supply. Mpb has 103 fingers so
that Mnq1's unit current equals one vbp finger, and the output balances to
2.9 uA at typ.

3. Node A is mostly gate capacitance
====================================

The gates on node A (Mnq1, MnA2, Mnq2 and the 3x output tap, 376 units of
0.3/2 um) add 1.6 pF, more than the whole node capacitance that 40 MHz
allows. CA is therefore 0.2 pF of cap_cmim, CB 0.1 pF and C3 0.5 pF, and
the node totals rather than the drawn capacitors are kept in ratio. The
planned equal capacitors of 1.4 pF were not kept. The vbq mirror gives
1.18 uA a finger from the 20 uA pin, which puts f0 at 39.8 MHz at code
1000 and typ.

4. Loop lag needs a smaller N0
==============================

With N0 = 48, code 1000 gave Q = 59 by AC and code 1100 had a right-half-plane
pair. The net loss of the loop is negative by about 0.15 in A: the two PMOS
mirrors (np to node A, and MnB3 to node C) lag at 40 MHz, the Mnq2 units
carry 3% more than the Mnq1 units at their higher drain voltage, and the zero
of C3 and Mn5 sits near gmB/CB instead of far below f0. N0 was set to 39, which
gave Q = 8.1 at code 1000 and typ, and is 27 after the changes in entries 5 to 7.
This is far outside the planned Q-error budget of 0.03.

5. Q moves too far with the corner for the A trim
=================================================

At code 1000 the AC Q was 3.8 at slow_cold, 8.1 at typ and 32 at fast_hot,
and at slow_cold even code 1111 reached only Q = 6.0. One A code moves 1/Q
by about 0.013, so the 16 codes span about 0.2, and the corners needed 0.24
before mismatch. Mn5's DC is what is left of node A's balance (Mnq1, Mpr,
MnB2, the Mnq2 returns and the input copy), so a drift between the vbp and
vbn lines and the DIBL of the copies at np moved it from 0.80 of MnB at
slow_cold to 1.02 at fast_hot. The drains at np sit one PMOS VSG below vdd,
so the Mnq2 units also carried 0 to 7.6% more than the Mnq1 units as the
supply rose, which moved A itself. Forcing Mn5 equal to MnB with a bench
current halved the spread of 1/Q.

The drains of Mnq2, MnB2, Mn5 and MnB3 now sit under NMOS cascodes whose
gate is one cascode VGS above a replica of node A's VGS, and the node C
sink is folded from vbp inside busq_intg_b, so MnB, Mpb and the returns
follow one line. Mn5 is now 0.96 to 1.03 of MnB and the Mnq2 units match
Mnq1 within 1%. At code 1000, Q is 5.3 at slow_cold, 8.2 at typ and 13.2
at fast_hot (AC), a spread of 0.116 in 1/Q, or about nine codes. N0 = 34
gives Q = 8.2 at code 1000 and typ. The input copy's DC still drifts by
5.5 uA from slow_cold to fast_hot, because the Norton draw falls with
temperature while the vbq return rises, and that drift is most of what is
left.

6. f0 trim range and headroom at the extreme crossings
======================================================

The linear f0 DAC gave (24 + code)/32 of the bias current, 0.75 to 1.22
times mid-scale. At code 1000, f0 was 45.7 MHz at ff, -20 C, 1.32 V with
cap bcs and 33.9 MHz at ss, 85 C, 1.08 V with cap wcs, the noise row's
condition. The trim search ran out of f0 codes at the latter, so the noise
row could not be measured. At ss, 85 C and the top codes MnB2, MnB3 and Mn5
also left saturation, because the PMOS mirror diodes needed 0.71 V of the
1.08 V supply, so f0 stopped rising at 35.6 MHz and Q fell.

The f0 trim now has two parts. trim_f[2:0] adds vbq fingers to 14 fixed
ones, and trim_f3 raises the vbn to vbp mirror ratio from 28:28 to 44:28,
so code 1000 sits one small step above 0111. The range is 2.4 times in
current with no step above 1/14. The PMOS mirrors into node A and node C
are twice as wide (VSG down by about 60 mV), which brings every NMOS copy
back into saturation at ss, 85 C and code 1111. At typ, f0 spans 32.5 to
47.4 MHz with steps of at most 3.2%. The wider mirrors add lag, so N0 went to 31.

7. A trim too narrow for mismatch
=================================

Once every f0 trim unit was drawn on its own line, two of ten mismatch
samples at slow_cold needed an A code above 1111 (Q by impulse 6.64 at code
1111). Mismatch alone moves the needed A code by about three codes either
way at typ, far more than the planned sigma(A), because Mn5's balance and
the mirror offsets add to the Mnq1:Mnq2 ratio. The A trim step is now 1.5
units: trim_a0 switches one unit and one half unit (the unit at twice the
length), and the higher bits 3, 6 and 12 units. N0 = 27 keeps Q = 8.3 at
code 1000 and typ, and the range grows from 15 to 22.5 units. One A step
still moves Q by less than the width of the Q window near Q = 8. The top
codes now pass oscillation at typ, so the codes bench orders the A trim by
-1/Q, which falls through zero there.

8. Output noise over the limit
==============================

After trim the output noise from 1 to 200 MHz is 636 nA at slow_cold, 683 nA
at typ and 730 nA at fast_hot, against 200 nA (schematic, ``signoff sim
sweeps/records.toml noise``). The PMOS sources and mirrors that feed nodes B
and C and the mirror into node A give most of it (about 190 to 240 nA each),
and the 3x output tap multiplies node A's noise current. A 70 uA tap gives
347 nA but -30.8 dBc of THD (``make tap-sweep``). No fix has been tried yet,
and the row stays in signoff/pending.

9. No trim at ss, 85 C, 1.08 V
==============================

At the noise row's condition the f0 trim needs its top code, and the A trim
then reached Q = 6.22 at code 1111 (``signoff sim signoff/busq.toml trim
--corner slow_cold --at temp=85``). The operating point at codes 1111/1111
showed Mcas and Mcas2 140 and 130 mV into triode and MnB2, MnB3 and Mn5 within
40 to 60 mV of it. The np stack needed VSG(Mpp1) 0.61 V, VDsat(Mcas) 0.21 V
and VDsat(MnB2) 0.34 V, 1.16 V in all on a 1.08 V supply, and the copies'
output conductance then took part of the loop current as loss.

Mnq1 now takes most of its DC from a vbp source (Mpa), so the np mirror
carries 26 uA at typ instead of 55 uA and its VSG fell by 120 mV there.
Mcas is twice as wide, the node B devices are 10/2.5 um, and the cascode
bias is a replica of MnB at half its density, so npl sits about 60 mV below
MnB's VGS at every corner. The A step grew from 1.5 to 2.5 units (N0 = 8)
because Q0 rose to about 1.75 and one code now moves 1/Q less. The trim
succeeds there with iref at 0.9, 1.0 and 1.1 (codes f 13 to 15, A 11), and
the rows f0_hot_slow, q_hot_slow, stable_above_hot_slow,
f0_iref_low_hot_slow and f0_iref_high_hot_slow hold it.

10. Bench reference mirror in weak inversion
============================================

The first bench mirror from the PTAT source to the iref pin was 40/2 um. In
weak inversion its DIBL gave 13% more current at 0.5 V than the diode, and
f0 at code 1000 rose from 40.0 to 42.7 MHz at typ. The mirror is now 10/4 um
and copies within 2% over the pin's range.

11. Dynamic range, attempt 1: less node B current
=================================================

The node B devices went to 7.5/1.5 um at 24 uA (from 10/3 um at 35 uA), Mnq1
took 48 vbp fingers of DC beside the np mirror, and the input copy became
1:4. At ss, 85 C, 1.08 V after trim (codes f 13, A 10) the output noise was
628 nA. THD was -33.8 dBc at typ, -32.4 at slow_cold, -37.4 at fast_hot and
-38.8 at the noise condition, and power 0.77 mW at typ. Node B's diode ran
at a gm/ID of 10 to 17 beside 0.27 pF of CB, so its voltage carried an HD2
of -33 dB (internal node spectrum of the typ thd run). The THD row failed,
so the attempt was not kept. Its ten largest contributions (nA rms) were
Mpb 246, Mpc2 223, Mpc1 220, MnA2 168, MnB3 137, Mpsd 134, Mpa 128, Mnsc
127, MnB 121 and Mpr 112.

12. Dynamic range, attempt 2: np mirror DC restored in part
===========================================================

Mpa fell to 16 fingers, so the np mirror carried 48 units again, with wider
mirror devices. THD improved to -35.3 dBc at typ and -33.8 at slow_cold,
still under the THD row at slow_cold, because node B stayed the largest
source of HD2. The noise bench was not run on this attempt.

13. Dynamic range, attempt 3: node B in strong inversion (kept)
===============================================================

The node B devices went to 10/2.5 um at 33 uA with CB back at 0.1 pF, and
the cascode bias became a replica of MnB (entry 9). THD is -37.4 dBc at typ,
-35.2 at slow_cold, -42.8 at fast_hot and -42.4 at the noise condition, and
power 0.85 mW at typ. The output noise at the noise condition is 745 nA
(codes f 13, A 11), with the ten largest contributions in the dynamic range
budget. This design meets every other row and is kept. The noise row stays
open with 628 nA as its best figure (attempt 1), and the budget shows why
this single-ended core cannot reach 200 nA within the power row.

14. Mn5 balance after the node B change
=======================================

With less node B current the same DC errors at node A moved Mn5 further from
MnB, from 0.94 to 1.28 of MnB over the corners, and the A codes that the
corners needed spread over 11 codes. Three terms were found by reading every
branch current: the input copy's drift (the Norton draw is not PTAT), the
short np mirror's DIBL (Mpp2 sits at node A, Mpp1 at its own VSG) and MnB2
copying MnB at a lower drain voltage. The copy is now 1:4, the cascode bias
holds MnB2's drain near MnB's VGS, and Mpr returns its DC into npl. Mn5 is
now 0.94 to 1.04 of MnB and the needed A code spans 4 to 11 over the corners
and the noise condition. A 1:8 copy drawn as one 2.5 um finger ran 20% low
against the 5 um fingers of the input diode, so the copy stays at 1:4.

15. A trim too narrow for the crossings
=======================================

The first ``make crossings`` on the design of entry 13 found Q = 8.4 by AC
at A code 0000 at ff, -20 C, 1.32 V with cap bcs, while ss, 85 C, 1.08 V
needed code 1011, so the corners and crossings spanned more than twelve
codes and left no mismatch room at the bottom. Mid-scale codes oscillate at
the fast, cold crossing, and the trim bench then failed on the mid-scale
impulse, whose largest excursion of a growing ring comes late. The A step
is now 3 units with N0 = 1, so the reset code gives A = 1/64, and the trim
bench skips the first-peak rule for a ring that grows. The needed A code
now spans 2 (fast, cold crossing) to 12 (ss, 85 C, 1.08 V).

16. THD at the cold crossings
=============================

The same run gave -33.7 dBc at ff, -20 C, 1.32 V with cap bcs (f0 code
0001) and -33.9 dBc at ss, -20 C, 1.08 V with cap bcs, where the PTAT
reference and the f0 trim leave the least current. Raising node B from 33
to 44 uA (wider node B devices at the same density, so headroom and f0
stay) improved them by only 0.3 dB, because node A's, node B's and np's
second harmonics are of one size (-37, -34 and -31 dB at the nodes). Every
internal signal scales with i_out/k, so the output tap went from 3 to 3.5
times Mnq1 (224 units) and CA from 0.6 to 0.5 pF to hold f0. THD is now
-36.0 dBc at both crossings, -39.4 at typ and -37.5 at slow_cold, and the
output noise at the noise condition rose from 745 to 839 nA, as k does.

17. f0 trim range at the fast, cold crossing
============================================

The second ``make crossings`` found f0 = 41.69 MHz after trim at ff, -20 C,
1.32 V with cap bcs and iref 10% high. The f0 search had kept code 0000
because its f0 at mid-scale A lay inside the window, and the A code that
the trim then chose (0010) raised f0 past 41.2 MHz. The f0 trim spanned 2.36
times in current and both of its ends were in use, the bottom there and the
top at ss, 85 C, 1.08 V with iref 10% low. The fixed part is now 13 vbq
fingers with trim_f3 at 45:28, which spans 2.5 times. Twelve fixed fingers
with 47:28 or 48:28 spanned more, but their ratio step reached 4.75% and
their bottom step 4.1% at a crossing, against the 4% of the f0_step row.
The largest step is now 3.58% at typ and 3.76% over the crossings, and the
fast, cold crossing with iref high trims to 40.91 MHz at code 0000.

18. Wiring capacitance of the first drawn core
==============================================

The first drawn core passed DRC and LVS, but the select bench on its
extraction gave 2.9 dB of rejection at mid-scale codes against 20.5 dB on
the schematic. Every net had a full-height Metal4 spine on each side of the
spine column, and the Metal2 to Metal4 lines were 0.29 um wide at a 0.6 um
pitch, so node A carried 671 fF of wiring, node B 537 fF and node C 287 fF.
Node B doubled, which broke the balance of node B and node C that cancels
node B's loss, and Q fell to about 1.

The lines are now 0.2 um wide, each spine runs only over the rows of its net,
the rows are grouped by net with those of nodes A, B and C at the bottom next
to the capacitors, and the drain of every diode joins its gate strap in
Metal1 instead of taking a track. Node A now carries 412 fF, node B 133 fF
and node C 127 fF. CB is gone, because node B's wiring alone exceeds it, CA
is 5.6 x 5.6 um (48 fF) and C3 19.6 x 19.6 um. The extra capacitance lowered
f0 by about 7%, so Mpbp has 27 fingers instead of 31 and every vbp finger
carries 15% more current.

Magic writes each drawn finger as a device, and the extracted core ran seven
times slower than the schematic (156 s against 21 s for the select bench).
tools/merge_extracted.py writes the netlist that every bench simulates: each
schematic device once, at its drawn size, under its schematic path, with every
capacitor that Magic extracts. It refuses to write when the drawn widths of
any device differ from the schematic's by more than 1%, and the sign-off
matches it against the schematic as well.

19. f0 falls as the A code rises
================================

On the extracted core at ss, 85 C, 1.08 V the trim search chose f0 code 1101
from the AC peaks at mid-scale A (40.1 MHz), and the A code that the part
needs there (1101) then pulled f0 down to 38.4 MHz, under the window. f0
falls by about 4.5% from A code 1000 to 1110 there. The search now picks the
f0 code again at the A code that the AC chose, when that code is not
mid-scale, before the impulse checks. C3 went from 20.2 to 19.6 um so that
the slow, hot part needs A code 1100 and its mismatch samples keep a code
above them.

20. f0 trim range on the drawn core
===================================

``make crossings`` on the extracted core found f0 = 42.1 MHz at f0 code 0000
at ff, -20 C, 1.32 V with cap bcs and iref 10% high, so the trim ran out at
its bottom. Because f0 falls as the A code rises, the drawn core needs about
2.65 times in bias current from that crossing to ss, 85 C, 1.08 V with iref
10% low, while 13 fixed fingers and a 45:28 ratio bit span 2.47. The trim now
has 12 fixed fingers and a 47:28 ratio bit, which span 2.66 with the same top
current. Its bottom step is 1/12 of the current, 3.92% of f0 at typ against
the 4% of the f0_step row, and the same crossing now trims to 40.56 MHz at
code 0000.


21. Two layout builds at once
=============================

The sign-off builds each planted fault's copy at the same time, and one of
the two trim_a[3] faults failed in its build: the kit's PCell library writes
and removes a fixed-name file in the temp folder while it loads, so two
loads at once removed each other's file. tools/layout_core.py now gives the
library a temp folder of its own before it loads, and the GDS is byte-stable
from run to run.

=======================
busq_fd design failures
=======================

The entries below are from the first cut of busq_fd, on the schematic at the
typical corner unless stated. Loss is the sum of the drains' gds on one node,
in units of that side's Mnq1 gm (gm1).

22. Start-up kick hidden by the ramp
====================================

The first startup deck drove a 2 uA differential pair into the inputs from
40 to 60 ns, while the supply was still between 0.5 and 0.7 V. Node A's
differential voltage moved by under 1 mV and i_out never left its 1 uA band,
so settle_ns read 0 ns at both A codes and the bench showed nothing about a
second state. The symmetric circuit keeps any state it starts in, so the
kick must arrive once the nodes conduct. It is now 10 uA from 120 to 130 ns,
and at A code 1111 i_out rings to 4 uA peak and settles in 941 ns.

23. Drain loss on the diode nodes
=================================

Each node of busq_fd sits at one NMOS VGS: 0.34 V at fast_hot, 0.43 V at typ,
0.52 V at slow_cold and 0.55 V at ss, 85 C, 1.08 V. A loop device on the qset
finger saturates at 0.21 to 0.27 V, so a cascoded copy with 50 mV of margin
on both devices needs about 0.5 V, which only the slow corners offer. The
copies were therefore left without cascodes. Every drain then sits at a node
voltage, so the copy ratios stay exact, but the loss misses its budget of
0.05 gm1 by about three times. The loss is listed below.

========================  ==========  ==========  ==========  ==============
Figure                    typ         slow_cold   fast_hot    ss, 85 C
========================  ==========  ==========  ==========  ==============
NMOS gm/gds               35          42          26          32
Loss on node A            0.134 gm1   0.115 gm1   0.182 gm1   0.163 gm1
Loss on node B            0.141 gm1   0.123 gm1   0.188 gm1   0.178 gm1
Q at codes 1000/1000      7.79        9.66        5.38        6.78
========================  ==========  ==========  ==========  ==============

Together the losses add 0.18 to 1/Q at typ, more than the 0.125 of Q = 8, so
N0 = 34 gives A = 1 at A code 0110 and more above it. Their spread over the
corners is 0.082 in 1/Q, about five A codes. Entries 27 to 29 record the
attempts to shrink the loss or make A follow it.

24. Top A code oscillates at slow_cold
======================================

Because the loss of entry 23 is least at slow_cold, A code 1111 has an AC Q
of -97 there at f0 code 1000, and code 1110 has 151. The startup ramp at the
top code grows into a 40 MHz oscillation of 16 uA peak at 3 us, with node A
31 mV below its operating point, so the startup bench fails at slow_cold. The
top code gives Q = 58.5 at typ and 13.0 at fast_hot. A step of about 0.011 in
1/Q instead of 0.016 would keep code 1111 stable at slow_cold but would leave
fast_hot only two codes above the one it needs. Entry 29 fixed it: the codes
that the corners need now lie within three codes of each other, and the top
code decays at slow_cold.

25. f0 step above 4%
====================

The codes bench gave a largest f0 step of 4.50% at typ (f0 codes 0000 to
0001, 30.20 to 31.56 MHz), 4.55% at slow_cold and 4.48% at fast_hot, against
4%. busq_bias added 1/12 of the current at its bottom step. The loop devices
run at gm/ID 9.2 (0.95 uA on a 0.15/1 um finger), where f0 follows the
current as about I^0.55, against I^0.48 in busq. A single device gives I^0.59
at L = 1 um and still I^0.55 at L = 2 um, so the unit's shape cannot fix it.

A first fix kept two linear bits on a fixed base of 14 vbq fingers and two
ratio bits of 1.30 and 1.69 on the vbn to vbp mirror. Every current step was
then at most 7.16%, but the codes bench gave 4.12% at codes 0000 to 0001,
because busq_fd's f0 follows the current as I^0.59 at the bottom of the range
and as I^0.55 only at the top. A linear first step cannot be smaller than
1/14 while the range spans 2.66 times.

Each trim bit of busq_bias now scales its own side of the chain, so the four
ratios multiply: trim_f0 adds 4 output fingers to 59 on vbp's NMOS copy,
trim_f1 takes 7 of 57 vbn diode fingers out, trim_f2 adds 6 vbq fingers to
20, and trim_f3 takes 18 of the 44 vbp diode fingers out. Every current step
is 6.5 to 6.9% at typ and the range spans 2.68 times. The codes bench gives a
largest f0 step of 3.98% for busq_fd (schematic, codes 0011 to 0100) and
3.46% for busq (extracted core), and f0 rises with every code. At code 1000
a vbp diode finger carries 0.946 uA in the busq_fd bench at typ against
0.949 uA before. The range grew at its top only: with an ideal 20 uA
reference, code 1111 carries 5.3% more current a vbp finger than before and
code 0000 the same.

On the Q-setting pair of entry 29 the same bias block gives 4.06% (codes
0001 to 0010, codes bench at typ, schematic), because the lower codes put
the 0.15/1 um copies further toward weak inversion, where f0 follows the
current as about I^0.6. Equal steps of 6.8% in current are the finest that
span 2.68 times in 15 steps, and busq's crossings need about 2.65 times, so
the step is left open at 4.06%.

26. busq_fd f0 over the supply with held codes
==============================================

The held bench trimmed busq_fd at typ to codes 1000, 1000 (40.43 MHz, Q 7.87)
and held them. At 27 C the supply moved f0 from 39.22 MHz at 1.08 V to
41.52 MHz at 1.32 V, +3.79% against the +-3% of the held-trim row, while Q
stayed at 7.72 to 7.98 because it rests on device ratios.

Traced device by device from 1.2 V to 1.08 and 1.32 V at 27 C, the bench
reference mirror moved the iref current -2.3 and +2.1%, and busq_bias's Mnbp
and Mnb3 moved the vbp current to -4.8 and +4.4%, because their drain vbp
moves from 0.47 to 0.70 V while the diode Mnbn sits at 0.37 V. The core's PMOS
sources add only a further 0.3%. The first reading of this note, which
blamed the PMOS sources, was wrong.

Both sides of the vbn to vbp mirror are now cascoded from vcn, a long diode
fed by one vbq finger, so every bottom finger sits at the same drain voltage
(0.16 to 0.18 V at typ) on vbn and on vbp. The bench reference is cascoded as
well (entry 30). The held bench's operating-point table now gives, from
1.2 V to 1.08 and 1.32 V at 27 C, iref -0.01 and +0.01%, Mnbp -0.49 and
+0.41%, a core source finger -0.82 and +0.68% and an Mnq1 unit -0.79 and
+0.67%. With codes 1000, 1000 held from 40.35 MHz, f0 runs from 40.14 to
40.53 MHz, +1.33% from 40 MHz at worst (held bench, typ, schematic).

The cascode costs headroom at the top code. At ss, 85 C and 1.08 V with
codes 1111/1111 vbp sits at 0.30 V, and the output cascode Mncp is 61 mV
below the model's saturation voltage (headroom bench), where Mnb3 had 58 mV
of margin. The copy there falls about 0.7% short of the current that a
higher vbp gives.

27. Drain loss, attempt 1: 2 um units off the loop
==================================================

Cascodes on the copies were ruled out first. Every drain on a diode node sits
at one VGS, 0.35 V at fast_hot, and a 0.15/1 um copy needs about 0.25 V
before its gm/gds passes 12, so a cascode would have about 0.1 V, where its
own gain is 3 to 5. The slow corners have room, but a cascode that works only
there widens the spread. The devices off the A to B path were made longer
instead. Mnq1 became 64 units of 0.15/2 um at about 0.6 uA, which sits at
the same VGS as a 0.15/1 um unit at 0.95 uA, so MnA2 and MnB2 keep L = 1 um
and their phase. Every Mnq2 unit moved to 0.15/2 um with its return at
L = 3.25 um, MnB and MnBx to 96 units of 0.15/2 um and the taps to 38 units.
One A unit is then 0.009 of 1/Q (0.0167 before), and CA = CB went to 1.3 pF
to hold f0 with the added gates.

The loss at f0 code 1000 and A code 1000 was 0.125 and 0.128 gm1 on nodes A
and B at typ, 0.101 and 0.105 at slow_cold, 0.174 and 0.178 at fast_hot and
0.139 and 0.144 at ss, 85 C, 1.08 V (operating point and AC over the A codes
in a deck run outside the sign-off). In 1/Q the spread fell from 0.089 to
0.061, because gm1 fell with the unit current while the copies' share
(MnA2 and MnB2, 0.048 each at typ) stayed. The A codes that Q = 8 needed
spanned 4.5 (ss, -20 C, 1.32 V) to 12.4 (ff, 85 C, 1.08 V), and held at
typ's code, Q went from 8.2 to 6.2 at 85 C. The attempt was not kept.

28. Drain loss, attempt 2: 2 um input copy
==========================================

The input copy Mncp went to 10/2 um on top of attempt 1. At equal VGS it
carried 22 uA against the 17 uA of its vbq return, so Mnq1 lost 4 uA, node A
fell by 12 mV, MnB2 rose to 61 uA and node A's loss went up to 0.132 gm1 at
typ. The copy stays at 5/1 um.

29. Drain loss, attempt 3: 1 um fixed units that track the loss (kept)
======================================================================

The loss of attempt 1 rises with temperature and toward the fast corner
because the drains' gm/gds falls there. At equal VGS a 0.15/1 um unit carries
1.66 times a 0.15/2 um unit at ss, -20 C, 1.76 at typ and 1.85 at ff, 85 C,
since the short device's threshold and output conductance move the same way.
The fixed part of Mnq2 is now 34 units of 0.15/1 um, one vbp finger each,
worth about 60 of the trim units, so A follows the loss while the trim units
keep the 0.009 step. The loss itself is unchanged and still misses its
budget of 0.03 gm1 a node in spread (the loss bench at the trimmed codes
gives 0.106 to 0.194 gm1 on node A and 0.107 to 0.175 on node B over the three
corners and ss, 85 C, 1.08 V). The A codes that the trim chose are 0101 to
1000 over those conditions, and the AC over the A codes puts the codes for
Q = 8 at 7.0 to 10.7 over the corners and crossings (with N0 = 33). Codes
trimmed at typ give Q 7.79 at -20 C and 8.07 at 85 C (held bench, typ).

30. Bench reference cascode
===========================

A plain cascode on the bench reference mirrors, its gates from a diode, held
the iref current only to 2 to 4 MOhm, 0.5 to 1.5% over 0.34 to 0.70 V at
fast_hot. The cascodes' DIBL moved the output's bottom drain by 10 to 60 mV,
and where the bottom VGS is only 0.25 to 0.28 V the input cascode left
saturation. Each side's cascode gate is now driven by an amplifier of gain
100 that holds its bottom drain at 0.15 V. The reference bench gives 43 MOhm
at typ and 22 to 85 MOhm at slow_cold, fast_hot and ss, 85 C, 1.08 V, and the
current moves at most 0.07% from 0.34 to 0.70 V.

31. Series switches in the trim lines
=====================================

The trim fingers of busq_bias were switched by 1/0.13 um PMOS devices in
series with their drains, whose source sits near vbn, so their VSG was only
0.4 to 0.7 V. They dropped 0.10 to 0.19 V at ss, 85 C and 1.08 V (headroom
bench), and a drain switch tried on the vbp diode group dropped 0.26 V at
slow_cold. The drop moved the switched fingers' current against the fixed
ones, and with it the steps. Every PMOS group is now switched at its gate, by
a pass gate to its line and a pull-up to vdd, and every NMOS group at its
cascode gate, so no switch carries mirrored current.

32. A step wider than the Q window on the drawn core
====================================================

At tt, -20 C and 1.32 V the trim bench on the extracted core chose A code
0011 with a 1/Q step of 0.048 to code 0100, against the Q window's 0.0384.
Over ten samples the step next to the chosen code ran from 0.038 to 0.050,
and sample 3 found no A code inside the window (Q 6.54 at 0011, 9.77 at
0100). The schematic core gives 0.030 to 0.034 at every code up to 1010
there.

Each trim bit was steered at its drains, so its drain net nd and its return
net nr joined npl while the bit was on and sat on vdd while it was off. Their
wiring did not follow the bit weights, and the spines and channel tracks of
adjacent bits ran side by side (48, 34 and 15 fF between nd3, nd2, nd1 and
nd0, 31, 26 and 16 fF between the nr nets, 19 fF from nr0 to npl). npl's
pole sets much of the loop's phase, so its load, and with it Q, moved with
the bit pattern. With the couplings moved to ground in the netlist the steps
below code 0111 were 0.034 to 0.044, and with every trim net's capacitance
removed they were 0.027 to 0.033 up to code 1000 (AC over the A codes at
f0 code 0100, outside the sign-off).

Every Mnq2 unit's drain now stays on npl and each bit switches its units'
sources to ground (0.5 um of switch a unit, about 3% degeneration). A bit's
wiring then hangs on its source net ns, which the switch holds at ground.
Each bit's return fingers sit beside their switch in one row, so nr is a
local net of 2.6 to 17 fF in the ratio of the weights. A first layout left
the ns spines beside npl's, and an ns net that floats while its bit is off
still loaded npl through 4 to 22 fF, so the steps alternated between 0.022
and 0.037. The ns spines and tracks now lie between rails and trim lines.
The drains' wiring stays on npl at every code, which raised the AC Q at ff,
-20 C, 1.32 V and f0 code 0011 to 7.99 at A code 0000 and left no code
below. The array now sits under the spines and npl's spine has a free track
on either side, which brings that Q back to 6.68 (AC over the A codes on the
merged netlist, outside the sign-off).

The trim bench now gives steps of 0.029 to 0.030 next to the chosen codes at
the three corners, 0.030 at tt, -20 C, 1.32 V and 0.031 at ss, 85 C, 1.08 V,
and 0.028 to 0.033 over the ten samples of each (runs of ``signoff sim
signoff/busq.toml trim`` at those conditions). A switched-out unit drops
about 4 fF of gate capacitance from node A, so f0 falls 0.77% an A code at
typ against 0.65% before. The noise at ss, 85 C, 1.08 V is 927 nA, and the
core grew to 65,802 um^2.

33. The A trim's lowest code above the Q window for fast, cold parts
===================================================================

At ff, -20 C and 1.32 V with cap bcs the nominal part trimmed to A code
0001, one code above the bottom of the A trim. Over ten samples of the
trim bench there (``signoff sim signoff/busq.toml trim --corner fast_hot
--at temp=-20 --at vdd=1.32 --samples 10``) 1/Q at A code 0000 and the
trimmed f0 code ran from 0.115 to 0.186, with a mean only 1.85 of its
standard deviations (0.023) above 1/9.2, so a part a little faster than
these found no code inside the Q window. Source-switched trim units had
narrowed the trim: their drains' wiring stays on npl, and every code's Q
rose. ss, 85 C, 1.08 V trimmed to A code 1100, and there 1/Q at code 1110,
the highest code that the search can choose, lay seven standard deviations
(0.011) below 1/6.8, so the trim's range sat too high rather than being too
narrow.

Mnq1 now has 67 units, three more than MnA2, which it matched before. The
three sit beside the centre of the common-centroid array in the dummies
that mirrored bit 0's units, and Mpa has 35 vbp fingers in place of 32, so
each unit keeps its current. Their gm is a fixed loss at node A that moves
every code's Q down by about one A step. At ff, -20 C, 1.32 V the part now
trims to A code 0010, and 1/Q at A code 0000 runs from 0.155 to 0.203 over
the ten samples (mean 0.179, sigma 0.014), five standard deviations above
1/9.2. At ss, 85 C, 1.08 V the part trims to A code 1101, and 1/Q at code
1110 has a mean of 0.104 over the samples, 4.8 standard deviations (0.009)
below 1/6.8. A first try added four Mnq1 units in two of the array's spare
pairs, with 36 Mpa fingers. It left 3.7 standard deviations at each end on
the same samples, so the three units beside the centre were kept, and the
spare pairs stay dummies. The noise at ss, 85 C, 1.08 V is 905 nA in the
sign-off run of this design, against 927 nA before.

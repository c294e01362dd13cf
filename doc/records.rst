=====================
busq recorded runs
=====================

The runs below are too long for CI or are kept as a record of a design
choice. Sections 1 to 6 come from the schematic (every block as transistors,
with junction areas and estimated wire loads) before the core was drawn, and
section 7 from the drawn core's extraction. None comes from the model. Each
section names the command that made it. Figures from the sign-off run are
those of ``signoff run signoff/busq.toml`` on the design of that time.
Sections 8 and 11 to 13 were made before busq_bias was rebuilt and before
the A trim's units were switched at their sources, and none of them has
been run again on the current design. Section 16 comes from the current
design, with Mnq1 of 67 units.

1. Operating point
==================

Node C has no DC path of its own, so Mn5 carries whatever DC error is left at
node A. The startup bench prints the operating point at mid-scale codes
(``signoff sim signoff/busq.toml startup --corner CORNER``, and the
ss_hot_low crossing of ``make crossings`` for the noise condition), and the
headroom bench at codes 1111/1111.

The table below gives the sign-off run's figures and the two runs named in its first column.

.. list-table::
   :header-rows: 1

   * - Condition
     - Codes f, A
     - MnB (uA)
     - Mn5 (uA)
     - Mnq1, 64 units (uA)
     - Output DC (uA)
   * - slow_cold
     - 1000, 1000
     - 35.7
     - 34.1
     - 43.4
     - -1.29
   * - typ
     - 1000, 1000
     - 45.5
     - 45.5
     - 56.3
     - -2.62
   * - fast_hot
     - 1000, 1000
     - 56.9
     - 58.0
     - 70.6
     - -2.96
   * - ss, 85 C, 1.08 V (crossing run)
     - 1000, 1000
     - 49.9
     - 47.6
     - 58.5
     - 2.23
   * - ss, 85 C, 1.08 V (headroom bench)
     - 1111, 1111
     - 75.6
     - 71.0
     - 85.6
     - 11.5

Mn5 stays within 0.95 to 1.02 of MnB at mid-scale codes. At codes 1111/1111
the output tap and its return carry about 300 uA, and their mismatch leaves
11.5 uA at the output, but those codes are used only where the trim asks
for them. The saturation margins at that condition are in the dynamic range
budget.

2. Output tap against THD and noise
===================================

``make tap-sweep`` copies the project, sets the output tap and its PMOS
return to the finger count for each current, and runs the thd bench at typ
and the noise bench at tt and 85 C after a full trim search. The junction
areas of the tap stay those of the drawn tap. The kept design's own tap is
224 fingers (3.5 x Mnq1, about 197 uA at typ and code 1000), and its row
comes from the sign-off run (THD) and from ``signoff sim signoff/busq.toml
noise --corner typ`` (noise).

.. list-table::
   :header-rows: 1

   * - Tap (uA)
     - Fingers
     - THD (dBc)
     - Output noise at tt, 85 C (nA rms)
   * - 95
     - 108
     - -30.0
     - 401
   * - 145
     - 165
     - -35.1
     - 617
   * - 197
     - 224
     - -39.5
     - 840
   * - 245
     - 278
     - -43.6
     - 1033

THD at typ falls by about 9 dB for each doubling of the tap, while the
output noise grows in proportion to it. No tap meets both the THD row and
the noise row, and the kept tap is the smallest that holds -35 dBc at the
cold crossings.

3. Noise and source margins at the noise condition
==================================================

The noise bench of the sign-off run (ss, 85 C, 1.08 V, cap wcs, after
trim) gives 943 nA with codes f 13 and A 12. Its ten largest contributions
are listed in the dynamic range budget. The margin is PSP's ``|VDS| - |VDSAT|``
of each PMOS source.

The source margins at that condition are below.

.. list-table::
   :header-rows: 1

   * - Source
     - Margin (mV)
   * - Mpc (input copy return)
     - 255
   * - Mpt (output tap return)
     - 327
   * - Mpb (node B)
     - 263
   * - Mpr (npl return)
     - 378
   * - Mpi (input stage)
     - 350

4. Trim search at the f0 code ends
==================================

``make trim-ends`` runs the trim bench at typ with the f0 code held at 0000
and 1111. The A code that the search needs moves by one code over the whole
f0 range, so the Norton source's DC draw does not disturb the A trim. The
rejection is low there only because f0 lies far from the 40 MHz tone.

The two runs gave the figures below.

.. list-table::
   :header-rows: 1

   * - f0 code
     - f0 (MHz)
     - Q
     - A code
     - Ring after 400 ns (%)
   * - 0000
     - 33.0
     - 7.18
     - 0110
     - 0.28
   * - 1111
     - 50.2
     - 8.10
     - 0111
     - 0.05

5. Reference at the ends of its tolerance
=========================================

The trim_iref_low and trim_iref_high benches run the trim search with iref
at 0.9 and 1.1 times its nominal value. The rows f0_iref_low, f0_iref_high
and their ss, 85 C, 1.08 V versions hold f0 to the specification's window.

The table below is from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Condition
     - f0 at iref 0.9 (MHz)
     - f0 at iref 1.1 (MHz)
   * - typ
     - 40.85
     - 40.12
   * - slow_cold
     - 39.82
     - 39.76
   * - fast_hot
     - 40.24
     - 40.19
   * - ss, 85 C, 1.08 V
     - 39.20
     - 39.66

6. Crossings
============

``make crossings`` runs the select, codes, power, startup, trim,
trim_iref_low, trim_iref_high and thd benches once at each crossing of the
specification's ranges (sweeps/crossings.toml). It took 501 s on three
cores, beside a sign-off run on five. Every trim search and every THD
figure meets its limits there. The select and startup benches run at
mid-scale codes, which are not trimmed.

The table below gives the main figures of that run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes f, A
     - f0 (MHz), Q after trim
     - f0 at iref 0.9 / 1.1 (MHz)
     - THD (dBc)
     - Start-up (ns)
     - Rejection at mid-scale codes (dB)
   * - ss_hot_low (ss, 85 C, 1.08 V, wcs)
     - 13, 12
     - 39.12, 9.04
     - 39.20 / 39.66
     - -44.5
     - 368
     - 10.2
   * - ff_cold_high (ff, -20 C, 1.32 V, bcs)
     - 1, 2
     - 40.61, 8.39
     - 41.26 / 40.91
     - -36.1
     - no settling
     - 16.7
   * - ff_hot_low (ff, 85 C, 1.08 V, bcs)
     - 10, 7
     - 40.17, 7.44
     - 40.59 / 40.53
     - -46.9
     - 539
     - 18.8
   * - ss_cold_high (ss, -20 C, 1.32 V, wcs)
     - 5, 7
     - 39.84, 8.04
     - 39.92 / 40.49
     - -37.6
     - 536
     - 17.7
   * - ss_cold_low_capbcs (ss, -20 C, 1.08 V, bcs)
     - 7, 6
     - 40.67, 7.97
     - 39.77 / 40.43
     - -35.9
     - 681
     - 22.8
   * - ff_hot_high_capwcs (ff, 85 C, 1.32 V, wcs)
     - 10, 8
     - 40.52, 7.17
     - 39.94 / 39.63
     - -48.7
     - 436
     - 18.6

The reset code's AC Q lies between 2.1 and 5.6 at every crossing, and both
trims stay monotonic with the largest f0 step at 3.76%. The output DC at
mid-scale codes lies between -5.0 and +2.2 uA. Power is 0.66 to 1.31 mW.

At ff, -20 C, 1.32 V mid-scale codes oscillate, so the startup bench at
those codes ends in the oscillation and fails its check. The same deck at
other codes was run once by hand (the bench's deck with the code parameters
changed, then ``python3 -m busq.post startup``): the reset code 0000 with f0
code 1000 settles in 320 ns, and the trimmed codes (f 0001, A 0010) in
461 ns, with the output DC at -7.0 and -7.4 uA. This case stays on the
pending list.

7. Drawn core
=============

``make layout`` draws the core and ``signoff run signoff/busq_core.toml``
checks it: KLayout DRC with the kit's deck gives zero errors, netgen LVS
matches the schematic, and the core bench (the core alone at A code 0011
with bench bias) peaks at 41.0 MHz at typ. The planted layout fault, which
draws the gates of the trim_a[2] switches on trim_a[3], fails LVS.
``make layout-rules`` finds no violation of LU.b or of the wide-metal
spacing rules, with N+ at most 16.0 um from a substrate tie.

The table below gives the drawn core's size and its capacitance, from the
LVS figure and from Magic's extraction (``make extracted``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 61,835 um^2 (296.7 x 208.1 um)
   * - Drawn MIM capacitance
     - 0.63 pF (CA 48 fF, C3 0.58 pF)
   * - Conventional design, same f0 and Q
     - 1.73 pF, the drawn capacitance over 3Q/(Q^2 + 2) = 0.364
   * - Wiring on nodes A, B and C
     - 412, 133 and 127 fF
   * - Wiring on np, npl and out
     - 86, 168 and 306 fF
   * - MOS devices in Magic's netlist and in the merged one
     - 1,315 (each finger and dummy) and 159

The area is about 2.7 times the plan's 150 x 150 um. Every device is a row
of 0.3 to 0.5 um fingers with a channel of tracks below it and one above it,
and the 0.3 um fingers of node A alone (Mnq1, Mnq2, MnA2 and the output tap,
398 fingers at L = 2 um) make about 950 um of rows. The capacitors are small
and sit over the spines, so the capacitance ratio does not set the area.


8. Crossings on the drawn core
==============================

``make crossings`` ran again on the extracted core with the f0 trim of design
failure 20 (674 s on three workers). The table below gives the trim search's
result at each crossing with iref at its nominal value, 10% low and 10% high
(f0, Q and the codes f, A), the THD at 10 uA peak output, the rejection at
mid-scale codes and the largest f0 step of the codes bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim, iref nominal
     - Trim, iref 10% low
     - Trim, iref 10% high
     - THD (dBc)
     - Rejection at 1000, 1000 (dB)
     - Largest f0 step
   * - ss, 85 C, 1.08 V, cap wcs
     - 39.52 MHz, 8.91, 1101, 1100
     - 39.69 MHz, 8.79, 1111, 1100
     - 39.99 MHz, 8.60, 1100, 1100
     - -46.3
     - 10.9
     - 3.92%
   * - ff, -20 C, 1.32 V, cap bcs
     - 40.37 MHz, 7.86, 0001, 0001
     - 39.90 MHz, 7.90, 0010, 0001
     - 40.56 MHz, 7.85, 0000, 0001
     - -37.2
     - 2.8
     - 4.01%
   * - ff, 85 C, 1.08 V
     - 40.14 MHz, 7.67, 1010, 0111
     - 39.63 MHz, 7.87, 1011, 0111
     - 40.41 MHz, 7.56, 1001, 0111
     - -48.0
     - 18.3
     - 3.74%
   * - ss, -20 C, 1.32 V
     - 40.14 MHz, 8.17, 0101, 0110
     - 40.33 MHz, 8.14, 0111, 0110
     - 39.51 MHz, 8.24, 0011, 0110
     - -38.2
     - 17.8
     - 4.00%
   * - ss, -20 C, 1.08 V, cap bcs
     - 40.45 MHz, 7.00, 0111, 0100
     - 39.85 MHz, 7.05, 1000, 0100
     - 40.09 MHz, 7.04, 0101, 0100
     - -36.9
     - 27.6
     - 4.15%
   * - ff, 85 C, 1.32 V, cap wcs
     - 39.90 MHz, 8.00, 1001, 1000
     - 39.48 MHz, 8.13, 1010, 1000
     - 40.07 MHz, 7.93, 1000, 1000
     - -48.4
     - 20.1
     - 3.69%

Every trim search and THD figure meets its limits at every crossing. The
bottom f0 step (1/12 of the bias current) reaches 4.15% of f0 at ss, -20 C,
1.08 V, cap bcs, against the 4% that the f0_step row holds at typ. Such a
step still leaves the trimmed f0 within +-2.1% of 40 MHz. At ff, -20 C,
1.32 V, cap bcs mid-scale A codes oscillate, so the startup bench there
(codes 1000, 1000) does not settle, as on the schematic. The rejection at
mid-scale codes is a typical-corner row only; at the crossings the untrimmed
part sits far from 40 MHz or near oscillation. The first run on the drawn
core, before design failure 20, had the trim run out at ff, -20 C, 1.32 V,
cap bcs with iref 10% high (42.1 MHz at code 0000).

9. Model and trim yield
=======================

The model bench (``signoff sim signoff/busq.toml model --corner C``, run at
typ, slow_cold and fast_hot by ``make model-corners``) holds every signal
and bias net of the extracted core at its operating point and reads the
conductance and capacitance between them at 40 MHz, at f0 codes 0000, 1000
and 1111 with A code 0000. The qset bench reads the Q-setting pair's
columns (na, np, npl and vbp) at every A code at f0 code 1000, with every
net held at the operating point of A code 0000, and the DC that each A code
draws from Mn5. The model interpolates every entry in the logarithm of the
bias current through the three f0 codes, adds each A code's step scaled
with Mnq1's gm, scales Mn5's entry by the A code's DC, and solves the node
equations over the held nets with the load stage at the output. Ten
fixed-seed mismatch samples give their own sets at f0 code 1000, each at
its own operating point. No peak or Q of the filter enters the model and
no loop parameter is fitted. The model is the core linearised at 40 MHz,
so it repeats what it read at f0 codes 0000, 1000 and 1111.

The table below compares the model's peak with the transistors' AC at f0
code 1000, which the model read, at f0 code 0111, which it interpolates,
and at the trimmed codes, each from the runs ``signoff sim
signoff/busq.toml model --corner C --samples 0`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Codes 1000, 1000: model, transistors (MHz)
     - 41.00, 41.02 (-0.03%)
     - 39.51, 39.50 (+0.02%)
     - 39.63, 39.64 (-0.04%)
   * - Codes 0111, 1000: model, transistors (MHz)
     - 39.89, 39.55 (+0.87%)
     - 38.39, 38.14 (+0.67%)
     - 38.64, 38.24 (+1.05%)
   * - Trimmed codes f, A
     - 0111, 0101
     - 1000, 1000
     - 1000, 0100
   * - Trimmed codes: model, transistors (MHz)
     - 40.70, 40.32 (+0.95%)
     - 39.51, 39.50 (+0.02%)
     - 40.72, 40.70 (+0.04%)
   * - Trimmed codes: Q, model and transistors
     - 7.95, 7.93
     - 8.06, 8.07
     - 6.83, 6.80
   * - Worst peak error, A codes 1001 to 1111 at the trimmed f0 code
     - 0.86%
     - 0.05%
     - 0.12%
   * - Worst 1/Q error, A codes 1001 to 1111 at the trimmed f0 code
     - +0.0020
     - +0.0014
     - +0.0027
   * - Peak and 1/Q error at the trimmed codes, iref 10% low
     - 0.64%, -0.0002
     - 0.15%, +0.0006
     - 0.34%, -0.0010
   * - sigma(1/Q) at codes 1000, 1000: ten samples, model of them, drawn parts
     - 0.0128, 0.0127, 0.0126
     - 0.0169, 0.0167, 0.0166
     - 0.0097, 0.0095, 0.0094

At the codes it read the model meets the transistors within 0.04%, and at
the trimmed codes of slow_cold and fast_hot, whose f0 code is 1000, the
comparison is in-sample. At f0 code 0111 it is 0.7 to 1.1% high. With iref
10% low at f0 code 1000, a bias current between the same anchors, the
error is 0.15% at slow_cold and 0.34% at fast_hot, so most of the
interpolated codes' error comes with the f0 codes below 1000, not with the
current itself. At A codes 1001 to 1111 at f0 code 1000 the qset bench read
the pair's columns at the code, so those figures test only the held
operating point and the other columns. The three spreads of 1/Q agree
because the model of the samples reads each sample's own set and the drawn
parts are a Gaussian with the ten samples' covariance, so the agreement is
no check of the model.

``make model-mc`` then runs the model's trim search (the same order of
picks as the transistor search, with the impulse checks taken from the AC
Q) over 10,000 parts a corner with seed 1, drawn as above. The table below
gives its result (``python3 -m busq.model mc`` on the corner files of the
three runs above), with the two most frequent codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim yield
     - f0 code
     - A code
     - f0 after trim (MHz)
     - Q after trim
   * - typ
     - 99.26% (9,926)
     - 0110 (5,718), 0111 (3,636)
     - 0101 (5,375), 0110 (2,991)
     - 39.45 to 40.64
     - 6.80 to 9.20
   * - slow_cold
     - 100% (10,000)
     - 1000 (6,237), 1001 (2,980)
     - 1000 (6,759), 0111 (1,780)
     - 38.92 to 40.78
     - 6.84 to 9.20
   * - fast_hot
     - 99.62% (9,962)
     - 0111 (5,243), 1000 (4,688)
     - 0100 (5,407), 0101 (4,437)
     - 39.33 to 40.67
     - 6.80 to 9.20

Every part lost finds no A code inside the Q window. The model's nominal
part trims to f0 code 0110 at typ and 0111 at fast_hot, one code below the
transistors' 0111 and 1000, because the model's peak at the codes below
1000 is 0.7 to 1.1% high.

On the current design, with Mnq1 of 67 units and the A trim's units
switched at their sources, the model's trim search in ``make model-mc`` of
2026-12-25 loses no part at typ, slow_cold or fast_hot. Q after trim runs
from 7.13 to 9.14, 7.09 to 9.20 and 7.13 to 9.11. The two most frequent f0
codes are 0111 and 0110 at typ, 0111 and 1000 at slow_cold and 1000 and
1001 at fast_hot, and the two most frequent A codes are 0111 and 1000, 1010
and 1001, and 0111 and 0110.

10. Core bench bias
===================

The core bench (``benches/core.sp``) feeds the reference diodes of vbq and
vbp from bench currents of 20 and 24.6 uA (PTAT) through sg13_lv NMOS
mirrors of the fixture's size (W = 10 um, L = 4 um), so the bias lines see
the compliance of a real reference as iref does. The table below compares
``signoff sim signoff/busq_core.toml core --corner typ,slow_cold,fast_hot``
with the former behavioural current sources and with the mirrors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, behavioural sources (MHz)
     - Peak, through mirrors (MHz)
     - Q, through mirrors
   * - typ
     - 41.80
     - 42.38
     - 4.57
   * - slow_cold
     - 42.07
     - 41.95
     - 3.35
   * - fast_hot
     - 39.39
     - 40.25
     - 5.22

The core_f0 row (30 to 50 MHz) is met at all three corners.

11. Trim held over supply and temperature
=========================================

A part is trimmed at one condition and its codes are then held while the
supply and the temperature move. ``make held-trim`` runs two benches of
``sweeps/records.toml`` in the held mode of the trim search
(``python3 -m busq.trim held``): held_trim at typ, and held_trim_cold at
fast_hot with ``--at temp=27`` (ff, 1.32 V, 27 C, cap bcs). Each runs the
full trim search at its own condition and keeps its codes. It then moves
one quantity at a time (the supply at the bench's temperature, or the
temperature at the bench's supply) and runs AC for the peak and Q, and the
impulse transient for Q and the decay from 300 to 400 ns after the kick.

The supply is moved by alterparam and reset, and the temperature by the
option temp after the reset, because reset reloads the header's .temp. Each
run probes v(vdd) and temper in its operating point and through its whole
transient, and fails when either differs from the condition asked for. A
copy of the -20 C deck with the option placed before the reset was run once
by hand. It ran at 27 C, and the probe check refused it.

The table below gives the figures of ``make held-trim`` (167 s). Decay is
the envelope from 300 to 400 ns over the first peak. The first row of each
part is its own trim.

.. list-table::
   :header-rows: 1

   * - Part and condition
     - Codes f, A
     - f0 (MHz)
     - f0 from 40 MHz
     - AC Q
     - Impulse Q
     - Decay
   * - tt, trimmed at 1.2 V, 27 C
     - 0111, 0101
     - 40.32
     - +0.8%
     -
     - 7.99
     - 0.0096
   * - tt, held, 1.08 V, 27 C
     - 0111, 0101
     - 38.84
     - -2.9%
     - 6.46
     - 6.54
     - 0.0041
   * - tt, held, 1.32 V, 27 C
     - 0111, 0101
     - 41.64
     - +4.1%
     - 9.51
     - 9.68
     - 0.019
   * - tt, held, 1.2 V, -20 C
     - 0111, 0101
     - 42.68
     - +6.7%
     - 11.63
     - 11.86
     - 0.034
   * - tt, held, 1.2 V, 85 C
     - 0111, 0101
     - 36.86
     - -7.8%
     - 5.52
     - 5.57
     - 0.0021
   * - ff, cap bcs, trimmed at 1.32 V, 27 C
     - 0011, 0010
     - 39.90
     - -0.2%
     -
     - 7.31
     -
   * - ff, cap bcs, held, 1.32 V, -20 C
     - 0011, 0010
     - 42.63
     - +6.6%
     - 10.90
     - 11.16
     - 0.027

The bench prints the largest deviation over the held conditions
(held_f0_dev_pct, -7.85% for the typical part) and, at the supply pair, the
largest deviation (held_f0_dev_supply_pct, +4.10%) and the range of impulse
Q (held_q_supply_min and held_q_supply_max, 6.54 and 9.68). Supply alone at
27 C therefore moves f0 out of the 38.8 to 41.2 MHz window at 1.32 V and
puts Q at 9.68, above 9.2. Temperature alone at 1.2 V spans 36.9 to
42.7 MHz and Q 5.6 to 11.9. A part trimmed once at test does not hold the
specification over its ranges, so the host must trim again when the
temperature or the supply moves.

The fast part trimmed at 27 C keeps A code 0010 and rings with Q 11.2 at
-20 C. At that corner A codes 0101 and above oscillate at f0 code 1000 (the
codes bench at ff, -20 C, 1.32 V, cap bcs in section 13 gives AC Q -144.9 at
A code 0101), so a warm trim that chose A code 0101 or above would oscillate
when cold.

12. Driver DC draw
==================

The Norton resistor of the fixture (20 kOhm to ground) draws v(in)/20 kOhm
from in, and every trim assumes that draw. The trim bench with
``--source dc`` prints it from an operating point at the chosen codes
(source_dc_ua), after a check that the resistor carries v(in)/R within 1%.
``--source ac`` returns the resistor to ground through 1 uF, so it draws no
DC, and the bench fails if more than 0.01 uA flows. Both are benches of
``sweeps/records.toml`` run by ``make source-coupling``.

The table below gives the DC that the DC-coupled source draws at the
chosen codes.

.. list-table::
   :header-rows: 1

   * - Condition
     - Codes f, A
     - v(in) (V)
     - DC draw (uA)
   * - typ
     - 0111, 0101
     - 0.369
     - 18.5
   * - slow_cold
     - 1000, 1000
     - 0.407
     - 20.4
   * - fast_hot
     - 1000, 0100
     - 0.334
     - 16.7
   * - ss, 85 C, 1.08 V, cap wcs
     - 1101, 1011
     - 0.407
     - 20.3

At ss, 85 C, 1.08 V with cap wcs, each source was trimmed by its own
search. The table below compares the two runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - DC-coupled source
     - AC-coupled source
   * - Codes f, A
     - 1101, 1011
     - 1101, 1011
   * - f0 after trim (MHz)
     - 39.60
     - 40.11
   * - Q after trim (impulse)
     - 7.44
     - 7.86
   * - f0, Q at codes 1000, 1000
     - 34.89, 5.07
     - 35.51, 5.39
   * - Rejection after trim (dB)
     - 20.6
     - 21.4
   * - v(in) (V), DC draw (uA)
     - 0.407, 20.3
     - 0.432, 0
   * - Decay one A code above
     - 0.018
     - 0.023

Both searches choose the same codes, so the AC-coupled part at those codes
is the DC-coupled part's trim held with the other driver. Removing the
20 uA draw raises v(in) by 25 mV, f0 by 1.3% and Q by 0.41. Both stay in
their windows at this condition. A driver whose DC draw differs from
20 kOhm's moves f0 and Q by amounts of this order, so trim must be done
with the system's own driver.

13. Crossings with start-up at the reset and trimmed codes
==========================================================

``make crossings`` ran on the extracted core with the benches of section 8
and, at each crossing, the startup bench twice more: at the reset code
(A code 0000 with f0 code 1000, as in the reset_code_q row) and at the codes
that the crossing's trim search chose with iref at its nominal value. The
codes reach the startup deck through ``--at``, as parameters that follow the
deck's own. It took 797 s on three workers, beside two other workers' runs.
``make trimmed-startup`` runs the trim search and the same startup runs at
typ, slow_cold and fast_hot (147 s).

The table below gives the trim search's result of this run at each crossing
with iref nominal, 10% low and 10% high (f0, Q and the codes f, A), and the
THD at 10 uA peak output.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim, iref nominal
     - Trim, iref 10% low
     - Trim, iref 10% high
     - THD (dBc)
     - Largest f0 step
   * - ss, 85 C, 1.08 V, cap wcs
     - 39.60 MHz, 7.44, 1101, 1011
     - 39.77 MHz, 7.36, 1111, 1011
     - 39.92 MHz, 8.80, 1100, 1100
     - -46.4
     - 3.93%
   * - ff, -20 C, 1.32 V, cap bcs
     - 40.29 MHz, 8.05, 0001, 0001
     - 39.82 MHz, 8.09, 0010, 0001
     - 40.48 MHz, 8.04, 0000, 0001
     - -37.2
     - 4.01%
   * - ff, 85 C, 1.08 V
     - 40.07 MHz, 7.82, 1010, 0111
     - 39.56 MHz, 8.02, 1011, 0111
     - 40.34 MHz, 7.70, 1001, 0111
     - -48.0
     - 3.74%
   * - ss, -20 C, 1.32 V
     - 40.05 MHz, 8.38, 0101, 0110
     - 40.24 MHz, 8.35, 0111, 0110
     - 39.59 MHz, 7.70, 0011, 0101
     - -38.2
     - 4.00%
   * - ss, -20 C, 1.08 V, cap bcs
     - 40.36 MHz, 7.16, 0111, 0100
     - 39.76 MHz, 7.21, 1000, 0100
     - 40.00 MHz, 7.20, 0101, 0100
     - -36.9
     - 4.16%
   * - ff, 85 C, 1.32 V, cap wcs
     - 39.84 MHz, 8.16, 1001, 1000
     - 40.57 MHz, 7.98, 1011, 1000
     - 40.01 MHz, 8.09, 1000, 1000
     - -48.4
     - 3.69%

Every trim search and THD figure meets its limits at every crossing, and
both trims stay monotonic. The bottom f0 step reaches 4.16% at ss, -20 C,
1.08 V, cap bcs, against the 4% that the f0_step row holds at typ.

The table below gives the startup bench at the three codes. Settling is the
time for the output to stay within 1 uA of its operating point after the
supply and reference ramp. The output DC is that operating point's output
current (out_dc_ua).

.. list-table::
   :header-rows: 1

   * - Condition
     - Trimmed codes f, A
     - Settling, reset code (ns)
     - Settling, trimmed codes (ns)
     - Settling, codes 1000, 1000 (ns)
     - Output DC, reset code (uA)
     - Output DC, trimmed codes (uA)
   * - typ
     - 0111, 0101
     - 260
     - 505
     - 991
     - -1.7
     - -2.4
   * - slow_cold
     - 1000, 1000
     - 253
     - 524
     - 524
     - -0.5
     - -0.5
   * - fast_hot
     - 1000, 0100
     - 251
     - 406
     - 1258
     - -1.6
     - -1.6
   * - ss, 85 C, 1.08 V, cap wcs
     - 1101, 1011
     - 248
     - 477
     - 402
     - 3.7
     - 12.1
   * - ff, -20 C, 1.32 V, cap bcs
     - 0001, 0001
     - 332
     - 498
     - does not settle
     - -6.6
     - -7.4
   * - ff, 85 C, 1.08 V
     - 1010, 0111
     - 254
     - 449
     - 657
     - 2.5
     - 5.5
   * - ss, -20 C, 1.32 V
     - 0101, 0110
     - 265
     - 539
     - 874
     - -4.5
     - -5.3
   * - ss, -20 C, 1.08 V, cap bcs
     - 0111, 0100
     - 298
     - 479
     - 1512
     - -0.5
     - -1.1
   * - ff, 85 C, 1.32 V, cap wcs
     - 1001, 1000
     - 220
     - 461
     - 487
     - -1.6
     - -0.5

The reset code and the trimmed codes start up at every corner and crossing,
within 540 ns. The output DC at the trimmed codes lies between -7.4 and
+12.1 uA. Its extremes sit at ss, 85 C, 1.08 V (12.1 uA, where f0 code
1101 raises the loop currents by about a third, Mnq1 87 uA against 64 uA at
the reset code) and at ff, -20 C, 1.32 V (-7.4 uA). At the corners themselves it stays within 2.4 uA.

At ff, -20 C, 1.32 V, cap bcs the codes 1000, 1000 oscillate (AC Q -13.2),
so the startup bench at those codes ends with node A at 0.336 V against its
operating point of 0.368 V and fails. That case is a known miss and stays
on the pending list. The trimmed codes there settle in 498 ns.

14. Trim search cost
====================

The trim search sets the CPU time of CI, because the trim bench alone runs it
44 times in each configuration (ten mismatch samples and the nominal part at
typ, slow_cold, fast_hot and slow_cold at 85 C). Three changes cut its cost
and keep its decisions.

* A reset after alterparam reloads the kit and takes about 0.5 s, where an
  AC sweep at one code takes about 0.1 s. The codes now change between the
  runs of one ngspice process through current overlays on the trim pins,
  which are off in the cards. Each process that uses them first sets every
  pin to its other level and checks the pins' voltages. With the overlay
  cards in the deck, one mismatch sample's operating point agrees with the
  deck without them in every printed digit, so the samples draw the same
  devices.
* The search's impulse transients end at 440 ns instead of 600 ns. The decay
  window ends at 420 ns, and a decaying ring is largest in its first period
  after it. The recorded traces of both filters cut at 430 ns give the same
  Q, ring, decay and ringing frequency in every printed digit up to a Q of
  about 12. The mid-scale impulse, whose Q reaches 31, keeps 600 ns.
* Where the AC Q rises with the A code at every step, the centring walks
  from the first fitting code toward Q = 8 and stops at the first step that
  comes no nearer in 1/Q. It asks one impulse a step, where the search asked
  both neighbours of every fitting code. Where two impulses show Q not
  rising, the whole fitting range is grown as before. Over 3000 random
  rising tables both ways give the same code (tests/test_trim.py).

The table below gives the user CPU time of ``signoff sim CONFIG trim
--corner CORNER --samples 0`` before and after the changes, measured on
2026-12-24 one run at a time while other work shared the machine. Each run holds
the corner and the corner at 85 C. busq_fd runs on the schematic and busq on
the extracted core. The runs with two mismatch samples (``--samples 2``)
hold the nominal part and two samples at the corner and at 85 C.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - busq_fd, typ
     - 164
     - 68
   * - busq_fd, slow_cold
     - 135
     - 85
   * - busq_fd, fast_hot
     - 148
     - 78
   * - busq_fd, slow_cold, two samples
     - 481
     - 274
   * - busq, typ
     - 101
     - 63
   * - busq, slow_cold
     - 94
     - 65
   * - busq, fast_hot
     - 112
     - 67
   * - busq, typ, two samples
     - 346
     - 186

Every figure of these runs and of the thd, noise, dr, trim_iref_low, held
and model benches at typ and slow_cold is the same before and after in every
printed digit, with four exceptions. On busq at slow_cold and 85 C, q_raw
moves from 5.0662 to 5.0663 and decay_above from 0.017665 to 0.017666. On
busq's trim_iref_low at typ and 85 C, decay_above moves from 0.056745 to
0.056746. Over busq's two samples at typ, decay_above spans 0.016513 to
0.017853 instead of 0.016512 to 0.017852. The overlaid pins differ from the
cards' pins in their last digits, and ngspice settles each step only to
reltol = 1e-4. These moves of a few parts in 10^5 lie far inside the
search's own resolution, since halving the time step moves Q by 0.08% and
the decay by 1%.

The table below estimates the user CPU time of the benches that CI runs,
from the runs above and the same runs of the other benches. Each bench runs
at every corner that a row needs, and rows with ten samples run eleven
points. In the estimate of trim_iref_low and trim_iref_high the run at typ
and 85 C stands for fast_hot, and trim_iref_high is taken equal to
trim_iref_low.

.. list-table::
   :header-rows: 1

   * - Benches
     - Before (min)
     - After (min)
   * - busq_fd trim
     - 54.1
     - 29.5
   * - busq_fd thd, noise, dr, trim_iref_low, trim_iref_high, held
     - 18.6
     - 9.0
   * - busq_fd decks (select, codes, power, startup, cm, headroom)
     - 3.9
     - 3.9
   * - busq trim
     - 37.5
     - 24.5
   * - busq thd, noise, dr, trim_iref_low, trim_iref_high, model
     - 19.0
     - 12.8
   * - busq decks and planted faults
     - 4.2
     - 4.2
   * - Total
     - 137.4
     - 83.9

The benches thus save about 53 minutes. CI's user time of 192 minutes
holds about 55 minutes that this estimate leaves out (busq_core's layout
checks and extraction, the tests, the builds, and the slower cores of a
machine running eight simulations at once). Taken as fixed, that part gives
about 139 minutes after the changes against the budget of 150. Scaled with
the benches instead, it gives about 117 minutes. No CI run has measured it
yet.

15. busq_fd crossings
=====================

``make crossings`` runs busq_fd's sweep (``tools/crossings.py --config
sweeps/crossings_fd.toml --points reset,trimmed,top``) after busq's. The
table below gives the busq_fd half of the run of 2026-12-24 on the schematic
with junction areas and estimated wire loads, with the Q-setting pair of
2 um units and 1 um fixed units (design failures, entry 29) and the bias
block before its cascoded mirror and two-ratio f0 trim. It took 756 s on
three workers. Codes are f, A, and the loss is the loss bench's figure at the
trimmed codes in units of gm1. Start-up times are for the reset code
(f 1000, A 0000), the trimmed codes and the top A code (A 1111 at the trimmed
f code), and every start-up ends within 0.2 uV of the operating point's
differential state.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes
     - f0 (MHz)
     - Q
     - f0, iref 0.9 / 1.1 (MHz)
     - A code, iref 0.9 / 1.1
     - THD (dBc)
     - Loss A / B (gm1)
     - Start-up (ns)
   * - ss, 85 C, 1.08 V, cap wcs
     - 1011, 0110
     - 39.92
     - 7.92
     - 40.47 / 40.30
     - 0110 / 0110
     - -72.5
     - 0.158 / 0.158
     - 210, 237, 403
   * - ff, -20 C, 1.32 V, cap bcs
     - 0010, 0111
     - 40.69
     - 8.17
     - 40.09 / 39.19
     - 0111 / 0111
     - -61.1
     - 0.126 / 0.115
     - 205, 256, 433
   * - ff, 85 C, 1.08 V, cap bcs
     - 0101, 1001
     - 39.43
     - 8.16
     - 39.79 / 40.00
     - 1000 / 1001
     - -64.5
     - 0.197 / 0.179
     - 186, 209, 264
   * - ss, -20 C, 1.32 V, cap wcs
     - 1000, 0110
     - 40.11
     - 8.14
     - 39.73 / 40.33
     - 0110 / 0110
     - -69.5
     - 0.102 / 0.100
     - 213, 252, 531
   * - ss, -20 C, 1.08 V, cap bcs
     - 0110, 0111
     - 39.95
     - 8.01
     - 40.58 / 40.68
     - 0111 / 0111
     - -65.4
     - 0.102 / 0.099
     - 230, 266, 482
   * - ff, 85 C, 1.32 V, cap wcs
     - 1000, 1000
     - 39.88
     - 7.89
     - 39.55 / 39.95
     - 1000 / 1000
     - -70.5
     - 0.197 / 0.182
     - 187, 215, 281

Every trim search, THD figure and start-up meets its limits at every
crossing, the common-mode kick decays (at most 2.2e-7 of its first peak)
and power stays at or under 1.17 mW except at ff, 85 C, 1.32 V with cap wcs,
where it is 1.53 mW (the power row holds at typ and 1.2 V). The trimmed A
codes span 0110 to 1001 over the crossings, with iref at either end of its
tolerance, so the top code keeps six codes of room and the bottom six. The
loss spans 0.099 to 0.197 gm1 over the crossings, against a spread budget of
0.03 gm1 a node (pending row fd_loss_spread). Two figures are open. The
rejection at mid-scale codes before trim falls to 6.4 dB at ff, -20 C, 1.32 V,
where f0 at code 1000 is 50 MHz, and this is a printed case, because the
function_typ row holds at typ only and the function row after trim holds
everywhere. The largest f0 step of the codes bench reaches 4.46 to 4.81% over
the crossings with the bias block of this run. At ff, -20 C, 1.32 V with iref
10% high the f0 trim uses its bottom code 0000 and lands at 39.19 MHz, 1.0%
inside the window.

16. A step at the crossings
===========================

``python3 tools/crossings.py --benches trim --out build/crossings_astep``
ran the trim bench alone at the six crossings of sweeps/crossings.toml on
the extracted core of the current design, with Mnq1 of 67 units and the A
trim's units switched at their sources (231 s on three workers, beside the
plots' runs). The A step is the larger change of 1/Q by AC from the chosen
A code to either neighbour, against the Q window's 0.0384, and the last
column gives 1/Q by AC at A code 0000 and the chosen f0 code, against
1/9.2 = 0.1087. Every search found codes inside both windows. The table
below gives its figures, each from the nominal part.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes f, A
     - f0 (MHz)
     - Q
     - A step
     - Decay one code above
     - 1/Q at A code 0000
   * - ss, 85 C, 1.08 V, cap wcs
     - 1100, 1101
     - 39.89
     - 7.55
     - 0.031
     - 0.023
     - 0.559
   * - ff, -20 C, 1.32 V, cap bcs
     - 0011, 0010
     - 39.98
     - 8.29
     - 0.028
     - 0.031
     - 0.179
   * - ff, 85 C, 1.08 V, cap bcs
     - 1010, 1001
     - 39.90
     - 8.37
     - 0.029
     - 0.034
     - 0.392
   * - ss, -20 C, 1.32 V, cap wcs
     - 0110, 1000
     - 40.30
     - 9.01
     - 0.031
     - 0.050
     - 0.362
   * - ss, -20 C, 1.08 V, cap bcs
     - 0110, 0110
     - 40.37
     - 7.48
     - 0.029
     - 0.020
     - 0.312
   * - ff, 85 C, 1.32 V, cap wcs
     - 1010, 1010
     - 39.75
     - 8.30
     - 0.030
     - 0.035
     - 0.441

==============
busq datasheet
==============

busq is a current-mode second-order band-pass filter for the IF
channel-select path of a low-power receiver on IHP SG13G2. It is centred at
40 MHz with a Q of 8 and runs from 1.08 to 1.32 V over -20 to 85 C on
sg13_lv devices. Two current-mode integrators form a resonator loop, and Q is
set by Q-enhancement: the positive-feedback gm ratio A of the pair Mnq1:Mnq2
gives Q = sqrt(gmB·CA/(gmA·CB))/(1 - A). A 4-bit static trim sets A and a
4-bit static trim sets the bias current, and with it f0. The design ports "A
CMOS Current-Mode Band-Pass Filter with Small Chip Area" (Maruyama, Hyogo and
Sekine, AP-ASIC 2002, Sections 2 and 3) from 3 V to 1.2 V.

Every figure below names the run that made it and says whether it comes from
the extracted core, the schematic or the model. "Extracted core" means that
busq_core is simulated from its drawn layout (the merged netlist of section
10, with every capacitor that Magic extracts), while the bias block, the input
stage and the testbench load stay schematic.

1. Block diagram
================

The input stage turns the input current into a gate voltage that the input
copy in busq_intg_a mirrors into node A at 1:4. Node A integrates on Mnq1,
the Mnq2 units and CA, node B on MnB, and node C (C3 and Mn5) cancels node
B's loss. The np mirror returns node B's, node C's and the Mnq2 units' current
into node A, and the output tap copies Mnq1's current 224/67 = 3.3 times.

::

  iref --> busq_bias --vbp (trimmed, trim_f[3:0])------------------+
               |                                                   |
               +--vbq (untrimmed)--+                               |
                                   v                               v
  in --> busq_input ==v(in)==> busq_intg_a --- node A ------> busq_intg_b
                                   ^   |         ^   (node B, C3 and Mn5,
                                   |   |         +--- np mirror ---+
                                   |   +--> 3.3x output tap --> out
                                   +------ busq_qset (Mnq1:Mnq2, trim_a[3:0])

2. Pins
=======

The top cell busq (cells/busq.spice) has the pins below. Codes are binary,
bit 3 first.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -
   * - iref
     - input
     - 20 uA at 27 C within +-10%, proportional to absolute temperature,
       sunk from the pin by the host's reference, which sits about 0.35 V
       above vss at ss, 85 C and 1.08 V. busq and busq_fd share this pin
       and its bias block. The pin moves from 0.43 to 0.67 V over 1.08 to
       1.32 V at typ, and the held-trim rows assume a reference of 43 MOhm
       output resistance there (22 to 85 MOhm over the corners, reference
       bench of signoff/busq_fd.toml), which moves the current by 0.03%
   * - in
     - input
     - signal current, low impedance, DC near one VGS. The trim assumes a
       driver that draws v(in) over 20 kOhm (section 8)
   * - out
     - output
     - signal current, high impedance, drives a busq_input. DC at codes
       1000, 1000 -1.6, +0.1 and -1.9 uA at typ, slow_cold and fast_hot
       (startup bench), and +22.0 uA at codes 1111, 1111 at ss, 85 C,
       1.08 V (headroom bench), both of the sign-off run of 2026-12-25 on
       the extracted core. The sign-off run does not print the DC at the
       trimmed codes
   * - trim_a[3:0]
     - input
     - A trim, static CMOS level, A = (1 + 3·code)/67. The reset code 0000 is
       stable at every corner (AC Q 2.3 to 3.1 at f0 code 1000 at typ,
       slow_cold and fast_hot, codes bench of the sign-off run of
       2026-12-25, extracted core)
   * - trim_f[3:0]
     - input
     - f0 trim, static CMOS level. Each bit scales one side of the bias
       chain, trim_f0 by 63/59, trim_f1 by 57/50, trim_f2 by 26/20 and
       trim_f3 by 44/26, so the steps are near equal (6.5 to 6.9% of the
       current at typ) over 2.68 times

The part powers up with both trim registers at 0000. The trim procedure
picks the f0 code whose AC peak lies nearest 40 MHz at A code 1000, then the
A code whose AC Q lies nearest 8, then the f0 code again at that A code. At
-20 C and 1.32 V, A code 1000 does not decay at f0 code 1000 on fast parts
(the ring grows on all ten samples of the sign-off run at ff, -20 C,
1.32 V), so a host cannot read its peak there. Typical parts decay there
(impulse Q 17 to 45 over the ten samples at tt, -20 C, 1.32 V).
The first f0 search there starts from the reset code 0000 instead, which
decays at every corner. The procedure then moves the A code by impulse
transients until Q lies in 6.8 to 9.2 and one code above still decays, and
among the codes that fit keeps the one nearest Q = 8 in 1/Q (busq/trim.py).
The trim must be done with the system's own driver on in, because f0 and Q
follow the DC that the driver draws (section 8). The codes hold at the
condition where they were chosen only, so the host must trim again when the
temperature or the supply moves (section 8).

3. Characteristics
==================

The table below gives the figures of the sign-off run of 2026-12-25
(``signoff run signoff/busq.toml``, with Mnq1 of 67 units and the A trim's
units switched at their sources) on the extracted core. The rows marked
"ten samples" give the range over ten fixed-seed mismatch samples. The
column "ss, 85 C" is ss at 85 C and 1.08 V with cap wcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - ss, 85 C
   * - Rejection at mid-scale codes (select)
     - at least 18 dB
     - 20.9 dB
     -
     -
     -
   * - Rejection after trim
     - at least 18 dB
     - 21.0 dB
     - 21.9 dB
     - 21.6 dB
     - 20.9 dB
   * - f0 after trim
     - 38.8 to 41.2 MHz
     - 40.37
     - 39.36
     - 40.56
     - 39.89
   * - Q after trim
     - 6.8 to 9.2
     - 7.57
     - 8.78
     - 8.58
     - 7.55
   * - Q after trim, ten samples
     - 6.8 to 9.2
     - 7.26 to 9.10
     - 7.45 to 8.70
     - 7.49 to 8.76
     - 7.22 to 9.00
   * - 1/Q step from the chosen A code to either neighbour, ten samples
     - at most 0.0384
     - 0.030 to 0.031
     - 0.029 to 0.031
     - 0.029 to 0.030
     - 0.029 to 0.031
   * - 1/Q at A code 0000 and the trimmed f0 code, ten samples, mean less
       three standard deviations
     - at least 0.1087
     -
     -
     - 0.287
     -
   * - Ringing after 400 ns
     - at most 1%
     - 0.14%
     - 0.35%
     - 0.25%
     - 0.14%
   * - Decay one A code above the chosen one, ten samples, worst
     - at most 0.5
     - 0.051
     - 0.044
     - 0.043
     - 0.050
   * - Codes f, A chosen
     -
     - 0111, 0111
     - 0111, 1010
     - 1001, 0111
     - 1100, 1101
   * - f0 and Q at code 1000, 1000 before trim
     - printed
     - 41.4 MHz, 9.4
     - 41.4 MHz, 5.7
     - 39.1 MHz, 11.9
     - 36.9 MHz, 3.9
   * - THD at f0, 10 uA peak output
     - at most -35 dBc
     - -40.6 dBc
     - -38.0 dBc
     - -47.7 dBc
     -
   * - Start-up, output within 1 uA
     - at most 2000 ns
     - 550 ns
     - 408 ns
     - 605 ns
     -
   * - Power at 1.2 V, including bias
     - at most 1.5 mW
     - 1.01 mW
     -
     -
     -
   * - Output noise, 1 to 200 MHz
     - at most 200 nA
     -
     -
     -
     - 905 nA (not met)
   * - Dynamic range from -35 dBc to the noise
     - at least 40 dB (stretch)
     - 25.0 dB
     -
     -
     -
   * - f0 after trim with iref 10% low, high
     - 38.8 to 41.2 MHz
     - 39.55, 39.64
     - 39.95, 39.99
     - 39.81, 39.85
     - 40.26, 40.41
   * - Largest f0 step
     - at most 4%
     - 3.46%
     -
     -
     -
   * - Model peak against the transistors, worst of the 16 f0 codes and the trimmed codes
     - at most 3%
     - 0.16%
     - 0.26%
     - 0.16%
     -
   * - Q0 = 2 pi f0 CA/gm1 at the trimmed codes (model bench)
     - printed
     - 0.95
     - 0.91
     - 0.96
     -
   * - A of the Mnq2 units, and the equivalent A of the loop phase (model bench)
     - printed
     - 0.32, 0.56
     - 0.44, 0.45
     - 0.32, 0.57
     -

At tt, -20 C and 1.32 V the same run gives Q 7.16 to 8.69 after trim and
1/Q steps of 0.029 to 0.030 next to the chosen A codes over ten samples
(rows q_cold_high and a_step_cold_high). At ff, -20 C and 1.32 V, the
condition with the least loss, it gives Q 7.42 to 8.97 after trim over ten
samples (row q_fast_cold), with A codes 0001 to 0011. There 1/Q at A code
0000 and the trimmed f0 code runs from 0.155 to 0.203, and its mean less
three standard deviations is 0.137 (row a_room_fast_cold, at least 1/9.2 =
0.1087; 0.287 at fast_hot, row a_room), so the bottom of the A trim lies
below the code of every such part. At ss, 85 C and 1.08 V, the condition
with the most loss, the samples trim to A codes 1101 and 1110, and the
search's top code 1110 gives 1/Q of 0.085 to 0.115 there (mean 0.104,
standard deviation 0.009), against 1/6.8 = 0.147. Mnq1 has three units
more than MnA2 for this: their gm is a fixed loss at node A that lowers
every code's Q by about one A step and centres the corners' codes in the
trim's range.

The output noise misses its row by a factor of about 4.5. With THD holding
the tap's DC current, the output noise of this single-ended core falls only
as the square root of the core current, so 200 nA would need about 22 times
the current at equal density, far above the power row (doc/dynamic_range.rst
holds the budget and doc/failures.rst the three design attempts). The fully
differential variant cancels HD2 and is the remedy.

Most of the Q of this core comes from loop phase. The model bench writes
Q = Q0/(1 - A - A_phase), where A is the Mnq2 units' ratio and A_phase the
equivalent A that the phase of the np and Mpc mirrors adds, net of the node
losses. The phase supplies 64, 50 and 64% of the enhancement at typ,
slow_cold and fast_hot. Because the mirror poles move with the corner, Q at
code 1000 before trim runs from 5.7 to 11.9 over the corners, and the
formula of the first paragraph, with A alone, does not describe the part.

4. Changes from the published design
====================================

The published circuit runs at 3 V in a 1.2 um process. busq keeps its
topology and changes the items below.

- Long-channel current sources replace the wide-swing cascode mirrors,
  because 1.2 V leaves no headroom for them. Only the drains of the Mnq2,
  MnB2, Mn5 and MnB3 copies sit under NMOS cascodes, biased from a replica
  of MnB.
- cap_cmim replaces the double-poly capacitors. At 40 MHz most of each
  node's capacitance is gate capacitance and wiring, so the drawn capacitors
  are small and unequal (CA 48 fF, C3 0.58 pF, no CB).
- Switched binary copies of Mnq2 form the 4-bit A trim, and a 4-bit bias
  trim sets f0. Both are static pins. They replace bulk-source Q tuning,
  which NMOS on a shared p-substrate cannot offer. Each trim bit opens its
  units' sources, so their drains, and the load on the Mnq2 summing node
  npl, stay the same at every code.
- The reference is PTAT, which holds the loop gm over temperature.

5. Operating points
===================

The startup bench of the sign-off run prints the currents below at codes
1000, 1000 on the extracted core (Mnq1's from ``signoff sim
signoff/busq.toml startup --corner typ,slow_cold,fast_hot`` on the same
design, after the bench's unit count was brought to 67; its other figures
equal the sign-off run's). Node C has no DC path of its own, so Mn5
carries whatever DC error is left at node A.

.. list-table::
   :header-rows: 1

   * - Corner
     - MnB (uA)
     - Mn5 (uA)
     - Mnq1, 67 units (uA)
     - Output DC (uA)
   * - typ
     - 50.3
     - 50.2
     - 64.7
     - -1.59
   * - slow_cold
     - 42.6
     - 40.7
     - 53.5
     - +0.10
   * - fast_hot
     - 60.3
     - 61.5
     - 78.1
     - -1.89

At ss, 85 C and 1.08 V with both codes at 1111 the headroom bench gives MnB
96.7 uA, Mn5 89.7 uA and Mnq1 111.2 uA. Its least saturation margin is
-129 mV at Mpcr, which sets the cascode bias and only lowers it there, and
the cascodes Mcas2 and Mcas keep -28 and +5 mV. In the bias block the
output cascode Mncp and Mnbp sit 61 and 45 mV below saturation there. The
trimmed codes at that condition (1100, 1101) stay below the top codes.

6. Noise by device
==================

The noise bench of the sign-off run (ss, 85 C, 1.08 V, cap wcs, codes 1100,
1101 after trim) lists the ten largest contributions to the output noise,
integrated from 1 to 200 MHz, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Output noise (nA rms)
   * - Mpc2
     - C (mirror output)
     - 349
   * - Mpc1
     - C (mirror input)
     - 340
   * - Mpb
     - B (source)
     - 328
   * - Mpsd
     - C (sink fold)
     - 203
   * - MnA2
     - B (from node A)
     - 198
   * - Mnsc
     - C (sink)
     - 195
   * - Mpp2
     - A (np mirror output)
     - 195
   * - Mpp1
     - A (np mirror input)
     - 193
   * - Mpr
     - npl (return)
     - 190
   * - MnB3
     - C (copy of MnB)
     - 186
   * - Total
     -
     - 905

7. Crossings
============

``make crossings`` ran the shortest benches, the trim search, the thd bench
and the startup bench on the extracted core at the crossings of the
specification's ranges (ss, 85 C, 1.08 V, cap wcs; ff, -20 C, 1.32 V, cap
bcs; ff, 85 C, 1.08 V; ss, -20 C, 1.32 V; and each process with the opposite
cap corner), the trim search with iref at 0.9 and 1.1 of nominal as well
(doc/records.rst, sections 8 and 13). That run was made before the bias
block was rebuilt and before the A trim's units were switched at their
sources, and it has not been repeated. Every trim search and THD figure
met its limits there. Start-up settled at the reset code in 220 to 332 ns
and at the trimmed codes in 406 to 539 ns at every crossing. The bottom f0
step reached 4.16% of f0 at ss, -20 C, 1.08 V, cap bcs. Mid-scale A codes
oscillated at ff, -20 C, 1.32 V, cap bcs (AC Q -13.2 at codes 1000, 1000),
so a part there must power up at the reset code, and the startup bench at
mid-scale codes failed there (a listed miss). On the current design the
sign-off run holds Q and the A step at tt, -20 C, 1.32 V and Q and the room
below the A trim at ff, -20 C, 1.32 V with ten samples (section 3), and the
trim bench alone at the six crossings finds codes with
Q 7.48 to 9.01 and A steps of 0.028 to 0.031, with 1/Q at A code 0000 of
0.179 to 0.559 (doc/records.rst, section 16).

8. Trim over temperature, supply and driver
===========================================

The codes are chosen at one condition, and they hold there only.
``make held-trim`` trimmed a typical part at 1.2 V and 27 C and held its
codes (0111, 0101) while the supply or the temperature moved alone, on the
extracted core (doc/records.rst, section 11). The table below gives the
held figures, each from the AC peak and the impulse transient. They were
made before the bias block was rebuilt and before the A trim's units were
switched at their sources, and ``make held-trim`` has not been run on the
current design.

.. list-table::
   :header-rows: 1

   * - Held at
     - f0 (MHz)
     - Impulse Q
     - Decay
   * - 1.2 V, 27 C (trim)
     - 40.32
     - 7.99
     - 0.010
   * - 1.08 V, 27 C
     - 38.84
     - 6.54
     - 0.004
   * - 1.32 V, 27 C
     - 41.64
     - 9.68
     - 0.019
   * - 1.2 V, -20 C
     - 42.68
     - 11.86
     - 0.034
   * - 1.2 V, 85 C
     - 36.86
     - 5.57
     - 0.002

In that run a supply step of 0.12 V already moved f0 out of its window at
1.32 V and Q above 9.2, and temperature alone moved f0 by -7.8 to +6.7%. A
fast part (ff, cap bcs, 1.32 V) trimmed at 27 C to codes 0011, 0010 gave
42.63 MHz and Q 11.2 at -20 C. The host must therefore trim again over
temperature and supply, with both codes chosen by the procedure of section
2. Held codes can oscillate: a slow or fast part trimmed at 85 C and 1.08 V
oscillates at -20 C and 1.32 V.

The trim also assumes the driver's DC draw from in. The benches drive in
from 20 kOhm to ground, which drew 16.7 to 20.4 uA over the corners
(``make source-coupling``, doc/records.rst, section 12, a run made before
the bias block was rebuilt and not repeated since). At ss, 85 C,
1.08 V with cap wcs, an AC-coupled 20 kOhm source trimmed to the same codes
(1101, 1011) in that run and gave 40.11 MHz and Q 7.86 against 39.60 MHz and
Q 7.44 with the DC-coupled source. Trim must therefore be done with the system's own
driver.

9. Model and trim yield
=======================

The model (busq/model.py) is the extracted core linearised at 40 MHz. The
model bench (busq/model_bench.py) holds each signal and bias net of the
extracted core at its operating point and reads the conductance and
capacitance between them at 40 MHz, at f0 codes 0000, 1000 and 1111 with A
code 0000. Each entry follows the bias current as a quadratic in its
logarithm through those three codes, which gives the other f0 codes and
iref off its nominal value. The qset bench reads the Q-setting pair's
columns at every A code at f0 code 1000, with every net held at the
operating point of A code 0000, and each A code adds its step from code
0000, scaled with Mnq1's gm at the other f0 codes. No peak or Q of the
filter enters the model.

The row model_f0 compares the model's peak with the whole filter's AC peak
at all 16 f0 codes at A code 1000 and at the codes that the transistor trim
search chose. At f0 codes 0000, 1000 and 1111 the model repeats figures
read at that code, so that part of the comparison is in-sample. The worst
error lies at f0 codes 0110, 0111 and 1011 at typ, slow_cold and fast_hot,
which the model interpolates. The 1/Q errors over A codes 0000 to 1000 are
taken at the trimmed f0 code, 0111 at typ and slow_cold and 1001 at
fast_hot, which no bench read. The table below gives the model bench's
figures of the sign-off run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Worst peak error (row model_f0, at most 3%)
     - 0.16%
     - 0.26%
     - 0.16%
   * - Worst 1/Q error over A codes 0000 to 1000
     - -0.0009
     - -0.0015
     - -0.0010
   * - sigma(1/Q) at codes 1000, 1000, ten transistor samples
     - 0.0180
     - 0.0219
     - 0.0147
   * - sigma(1/Q) at codes 1000, 1000, model of the same ten samples
     - 0.0178
     - 0.0217
     - 0.0144
   * - Trim yield over 10,000 parts (``make model-mc``, seed 1)
     - 100%
     - 100%
     - 100%

The model bench also prints the model against the transistors at A codes
1001 to 1111 at the trimmed f0 code and at the trimmed codes with iref 10%
low (rows model_upper_a_f0, model_upper_a_inv_q, model_iref_low_f0 and
model_iref_low_inv_q, printed only). The trimmed f0 codes, 0111 at typ and
slow_cold and 1001 at fast_hot, were read by no bench, so both comparisons
are out of sample at every corner. iref 10% low is a bias current that no
bench read at any corner. The f0 errors are
absolute, and the 1/Q errors are the model's less the transistors'. From
the A code where the pole pair crosses into the right half plane Q is
negative, and 1/Q runs on through zero. The table below gives the figures
of the model bench in the sign-off run of 2026-12-25, from the model
against the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Trimmed codes f, A
     - 0111, 0111
     - 0111, 1010
     - 1001, 0111
   * - Worst peak error, A codes 1001 to 1111 (A code)
     - 0.21% (1111)
     - 0.25% (1001)
     - 0.07% (1001)
   * - Worst 1/Q error, A codes 1001 to 1111 (A code)
     - +0.0009 (1100)
     - +0.0017 (1110)
     - +0.0012 (1111)
   * - Peak, model and transistors, iref 10% low (MHz)
     - 38.25, 38.31
     - 37.37, 37.26
     - 38.68, 38.64
   * - Peak error, iref 10% low
     - 0.16%
     - 0.27%
     - 0.09%
   * - Q, model and transistors, iref 10% low
     - 7.77, 7.75
     - 9.02, 8.89
     - 9.10, 9.12
   * - 1/Q error, iref 10% low
     - -0.0004
     - -0.0016
     - +0.0002

The Monte Carlo draws each part as a Gaussian about the nominal part with
the covariance of the ten fixed-seed samples' deviations from their mean,
which has rank nine at most, and runs the trim search's rules on the model.
Its sigma(1/Q) therefore repeats the samples' by construction. The model of
the ten samples reads each sample's own set at f0 code 1000, so its spread
at codes 1000, 1000 is in-sample too, and neither spread is a check of the
model. ``make model-mc`` of 2026-12-25, on the design with Mnq1 of 67
units, loses no part at any of the three corners: one A step moves 1/Q by
about 0.03, less than the window's 0.0384, and the drawn parts trim to A
codes 0101 to 1100, inside the trim's range. The Monte Carlo runs at those
three corners only. At ff, -20 C, 1.32 V, where the bottom of the A trim
lies nearest, the rows q_fast_cold and a_room_fast_cold hold the transistor
samples instead (section 3).

10. Layout
==========

The core is drawn by tools/layout_core.py from the kit's PCells and passes
KLayout DRC with the kit's deck and netgen LVS (``signoff run
signoff/busq_core.toml``). Mnq1 and every Mnq2 unit form one common-centroid
array of 9 x 13 units with a ring of dummies, so every A code keeps its
centroid, and the mirror pairs that set Q are drawn ABBA ABBA. Mnq1's three
units beyond MnA2's 64 sit beside the centre, opposite bit 0's. The array
sits under the spines, which halves its tracks. A trim bit's source net
floats while the bit is off, so its tracks and spine run between rails and
trim lines, away from npl and node A. Each bit's return fingers sit beside
their switch, and the return net that joins npl with the bit is 2.6, 4.4,
8.7 and 17 fF for bits 0 to 3, in the ratio of their weights. npl's spine
has a free track on either side.

.. image:: figures/busq_core_layout.png

The table below gives the drawn core's area and capacitance, from the LVS
figure and Magic's extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 65,802 um^2 (314.1 x 209.2 um)
   * - Drawn MIM capacitance
     - 0.63 pF (CA 48 fF, C3 0.58 pF)
   * - Node totals
     - 2.07, 0.85 and 1.01 pF on nodes A, B and C at typ (model bench),
       gates, junctions, wiring and the drawn capacitors
   * - Wiring on nodes A, B and C
     - 421, 136 and 135 fF

The capacitance ratio 3Q/(Q^2 + 2) of the published design compares equal
capacitors in a loop whose Q comes from A alone. It does not apply to this
core, whose node totals are unequal and whose Q comes mostly from the
mirrors' phase (section 3), so no conventional-design figure is given.

Magic writes every drawn finger as a device, so tools/merge_extracted.py
writes the netlist that the benches simulate: each schematic device once, at
its drawn size and with the junction areas and perimeters of its drawn
fingers, with every capacitor that Magic extracts. The sign-off matches
it against the schematic.

11. Plots
=========

The figures below are made by tools/plots.py (``make plots``, run on
2026-12-25 on the design with Mnq1 of 67 units), which names each run and
its corner in doc/figures/captions.txt. Every one simulates the extracted
core.

.. image:: figures/ac_a_codes.png

The AC response over the 16 A codes at f0 code 1000 and typ. A codes 1100
and above oscillate there (dashed), and the trim picks 0111 at f0 code 0111.

.. image:: figures/ac_f_codes.png

The AC response over the 16 f0 codes at A code 1000 and typ. The peak moves
from 31.7 to 51.7 MHz.

.. image:: figures/impulse.png

The impulse response at typ after trim, at the chosen A code 0111 and one
code above. They decay to 0.7% and 2.2% of the first peak from 300 to
400 ns.

.. image:: figures/thd_amplitude.png

THD at 40 MHz against the output's peak amplitude at typ after trim. It is
-40.6 dBc at 10 uA.

.. image:: figures/noise_density.png

The output noise density at ss, 85 C, 1.08 V after trim, which integrates to
905 nA from 1 to 200 MHz.

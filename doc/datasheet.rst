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
into node A, and the output tap copies node A's current 3.5 times.

::

  iref --> busq_bias --vbp (trimmed, trim_f[3:0])------------------+
               |                                                   |
               +--vbq (untrimmed)--+                               |
                                   v                               v
  in --> busq_input ==v(in)==> busq_intg_a --- node A ------> busq_intg_b
                                   ^   |         ^   (node B, C3 and Mn5,
                                   |   |         +--- np mirror ---+
                                   |   +--> 3.5x output tap --> out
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
     - signal current, low impedance, DC near one VGS (0.33 to 0.41 V at
       the trimmed codes). The trim assumes a driver that draws v(in) over
       20 kOhm, 16.7 to 20.4 uA over the corners
   * - out
     - output
     - signal current, high impedance, drives a busq_input. DC at the
       trimmed codes -2.4, -0.5 and -1.6 uA at typ, slow_cold and fast_hot,
       and -7.4 to +12.1 uA over the crossings
   * - trim_a[3:0]
     - input
     - A trim, static CMOS level, A = (1 + 3·code)/64. The reset code 0000 is
       stable at every corner (Q 2.4 to 3.2)
   * - trim_f[3:0]
     - input
     - f0 trim, static CMOS level. Each bit scales one side of the bias
       chain, trim_f0 by 63/59, trim_f1 by 57/50, trim_f2 by 26/20 and
       trim_f3 by 44/26, so the steps are near equal (6.5 to 6.9% of the
       current at typ) over 2.68 times

The part powers up with both trim registers at 0000. The trim procedure
picks the f0 code whose AC peak lies nearest 40 MHz at A code 1000, then the
A code whose AC Q lies nearest 8, then the f0 code again at that A code. It
then moves the A code by impulse transients until Q lies in 6.8 to 9.2 and
one code above still decays, and among the codes that fit keeps the one
nearest Q = 8 in 1/Q (busq/trim.py). The trim must be done with the
system's own driver on in, because f0 and Q follow the DC that the driver
draws (section 8). The codes hold at the condition where they were chosen
only, so the host must trim again when the temperature or the supply moves
(section 8).

3. Characteristics
==================

The table below gives the figures of the sign-off run of 2026-12-24
(``signoff run signoff/busq.toml``, after the drawn junction areas and the
centred A trim) on the extracted core. The rows marked
"ten samples" give the range over ten fixed-seed mismatch samples. The column
"ss, 85 C" is ss at 85 C and 1.08 V with cap wcs.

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
     - 25.5 dB
     -
     -
     -
   * - Rejection after trim
     - at least 18 dB
     - 21.5 dB
     - 21.4 dB
     - 19.6 dB
     -
   * - f0 after trim
     - 38.8 to 41.2 MHz
     - 40.32
     - 39.50
     - 40.70
     - 39.60
   * - Q after trim, ten samples
     - 6.8 to 9.2
     - 7.45 to 8.64
     - 7.22 to 8.97
     - 7.19 to 8.94
     - 7.30 to 8.78
   * - Ringing after 400 ns
     - at most 1%
     - 0.20%
     - 0.22%
     - 0.05%
     -
   * - Decay one A code above the chosen one, ten samples, worst
     - at most 0.5
     - 0.056
     -
     -
     - 0.051
   * - Codes f, A chosen
     - 
     - 0111, 0101
     - 1000, 1000
     - 1000, 0100
     - 1101, 1011
   * - f0 and Q at code 1000, 1000 before trim
     - printed
     - 41.0 MHz, 19.2
     - 39.5 MHz, 8.1
     - 39.6 MHz, 30.8
     -
   * - THD at f0, 10 uA peak output
     - at most -35 dBc
     - -40.0 dBc
     - -38.2 dBc
     - -46.4 dBc
     -
   * - Start-up, output within 1 uA
     - at most 2000 ns
     - 991 ns
     - 524 ns
     - 1258 ns
     -
   * - Power at 1.2 V, including bias
     - at most 1.5 mW
     - 1.03 mW
     -
     -
     -
   * - Output noise, 1 to 200 MHz
     - at most 200 nA
     -
     -
     -
     - 882 nA (not met)
   * - Dynamic range from -35 dBc to the noise
     - at least 40 dB (stretch)
     - 24.4 dB
     -
     -
     -
   * - f0 after trim with iref 10% low, high
     - 38.8 to 41.2 MHz
     - 39.92, 39.95
     - 40.49, 39.91
     - 40.37, 40.46
     - 39.77, 39.92
   * - Largest f0 step
     - at most 4%
     - 3.92%
     -
     -
     -
   * - Model peak against the transistors, worst of the 16 f0 codes and the trimmed codes
     - at most 3%
     - 0.95%
     - 0.67%
     - 1.05%
     -
   * - Q0 = 2 pi f0 CA/gm1 at the trimmed codes (model bench)
     - printed
     - 1.03
     - 0.98
     - 1.05
     -
   * - A of the Mnq2 units, and the equivalent A of the loop phase (model bench)
     - printed
     - 0.25, 0.62
     - 0.38, 0.50
     - 0.20, 0.64
     -

The output noise misses its row by a factor of about 4.4. With THD holding
the tap's DC current, the output noise of this single-ended core falls only
as the square root of the core current, so 200 nA would need about 22 times
the current at equal density, far above the power row (doc/dynamic_range.rst
holds the budget and doc/failures.rst the three design attempts). The fully
differential variant cancels HD2 and is the remedy.

Most of the Q of this core comes from loop phase. The model bench writes
Q = Q0/(1 - A - A_phase), where A is the Mnq2 units' ratio and A_phase the
equivalent A that the phase of the np and Mpc mirrors adds, net of the node
losses. The phase supplies 71, 56 and 76% of the enhancement at typ,
slow_cold and fast_hot. Because the mirror poles move with the corner, Q at
code 1000 before trim runs from 8.1 to 30.8, and the formula of the first
paragraph, with A alone, does not describe the part.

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
  which NMOS on a shared p-substrate cannot offer.
- The reference is PTAT, which holds the loop gm over temperature.

5. Operating points
===================

The startup bench of the sign-off run prints the currents below at codes
1000, 1000 on the extracted core. Node C has no DC path of its own, so Mn5
carries whatever DC error is left at node A.

.. list-table::
   :header-rows: 1

   * - Corner
     - MnB (uA)
     - Mn5 (uA)
     - Mnq1, 64 units (uA)
     - Output DC (uA)
   * - typ
     - 50.5
     - 50.2
     - 62.1
     - -1.72
   * - slow_cold
     - 39.6
     - 37.7
     - 47.8
     - -0.54
   * - fast_hot
     - 63.2
     - 64.0
     - 77.9
     - -1.64

At ss, 85 C and 1.08 V with both codes at 1111 the headroom bench gives MnB
86.2 uA, Mn5 80.1 uA and Mnq1 96.2 uA. Its least saturation margin is
-101 mV at Mpcr, which sets the cascode bias and only lowers it there, and
the cascodes Mcas2 and Mcas keep -23 and +8 mV. The trimmed codes at that
condition (1101, 1100) stay below the top codes.

6. Noise by device
==================

The noise bench of the sign-off run (ss, 85 C, 1.08 V, cap wcs, codes 1101,
1011 after trim) lists the ten largest contributions to the output noise,
integrated from 1 to 200 MHz, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Output noise (nA rms)
   * - Mpc2
     - C (mirror output)
     - 340
   * - Mpc1
     - C (mirror input)
     - 332
   * - Mpb
     - B (source)
     - 320
   * - Mpsd
     - C (sink fold)
     - 199
   * - MnA2
     - B (from node A)
     - 193
   * - Mpp2
     - A (np mirror output)
     - 190
   * - Mnsc
     - C (sink)
     - 190
   * - Mpp1
     - A (np mirror input)
     - 189
   * - Mpr
     - npl (return)
     - 187
   * - MnB3
     - C (copy of MnB)
     - 182
   * - Total
     -
     - 882

7. Crossings
============

``make crossings`` ran the shortest benches, the trim search, the thd bench
and the startup bench on the extracted core at the crossings of the
specification's ranges (ss, 85 C, 1.08 V, cap wcs; ff, -20 C, 1.32 V, cap
bcs; ff, 85 C, 1.08 V; ss, -20 C, 1.32 V; and each process with the opposite
cap corner), the trim search with iref at 0.9 and 1.1 of nominal as well
(doc/records.rst, sections 8 and 13). Every trim search and THD figure meets
its limits there. Start-up settles at the reset code in 220 to 332 ns and at
the trimmed codes in 406 to 539 ns at every crossing. The bottom f0 step
reaches 4.16% of f0 at ss, -20 C, 1.08 V, cap bcs. Mid-scale A codes
oscillate at ff, -20 C, 1.32 V, cap bcs (AC Q -13.2 at codes 1000, 1000),
so a part there must power up at the reset code, and the startup bench at
mid-scale codes fails there (a listed miss).

8. Trim over temperature, supply and driver
===========================================

The codes are chosen at one condition, and they hold there only.
``make held-trim`` trimmed a typical part at 1.2 V and 27 C and held its
codes (0111, 0101) while the supply or the temperature moved alone, on the
extracted core (doc/records.rst, section 11). The table below gives the
held figures, each from the AC peak and the impulse transient.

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

A supply step of 0.12 V already moves f0 out of its window at 1.32 V and Q
above 9.2, and temperature alone moves f0 by -7.8 to +6.7%. A fast part
(ff, cap bcs, 1.32 V) trimmed at 27 C to codes 0011, 0010 gives 42.63 MHz
and Q 11.2 at -20 C. No held condition oscillates, but at ff, -20 C and
1.32 V every A code from 0101 up oscillates at f0 code 1000, so a warm trim
that chose such a code would oscillate when cold. The host must therefore
trim again over temperature and supply, with both codes chosen by the procedure of section 2.

The trim also assumes the driver's DC draw from in. The benches drive in
from 20 kOhm to ground, which draws 16.7 to 20.4 uA over the corners
(``make source-coupling``, doc/records.rst, section 12). At ss, 85 C,
1.08 V with cap wcs, an AC-coupled 20 kOhm source trims to the same codes
(1101, 1011) and gives 40.11 MHz and Q 7.86 against 39.60 MHz and Q 7.44 with
the DC-coupled source. Trim must therefore be done with the system's own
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
read at that code, so that part of the comparison is in-sample, and so are
the trimmed codes at slow_cold and fast_hot, whose f0 code is 1000. The
worst error lies at f0 code 0111, which the model interpolates. The 1/Q
errors over A codes 0000 to 1000 are taken at the trimmed f0 code, so they
too are in-sample at slow_cold and fast_hot. The table below gives the
model bench's figures of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Worst peak error (row model_f0, at most 3%)
     - 0.95%
     - 0.67%
     - 1.05%
   * - Worst 1/Q error over A codes 0000 to 1000
     - -0.0021
     - -0.0029
     - -0.0026
   * - sigma(1/Q) at codes 1000, 1000, ten transistor samples
     - 0.0128
     - 0.0169
     - 0.0097
   * - sigma(1/Q) at codes 1000, 1000, model of the same ten samples
     - 0.0127
     - 0.0167
     - 0.0095
   * - Trim yield over 10,000 parts (``make model-mc``, seed 1)
     - 99.26%
     - 100%
     - 99.62%

The model bench also prints the model against the transistors at A codes
1001 to 1111 at the trimmed f0 code and at the trimmed codes with iref 10%
low (rows model_upper_a_f0, model_upper_a_inv_q, model_iref_low_f0 and
model_iref_low_inv_q, printed only). At typ the trimmed f0 code 0111 was
read by no bench, so both comparisons are out of sample there. At slow_cold
and fast_hot the trimmed f0 code is 1000, where the qset bench read the
Q-setting pair's columns at every A code, so at A codes 1001 to 1111 only
the operating point and the other columns are out of sample. iref 10% low
is a bias current that no bench read at any corner. The f0 errors are
absolute, and the 1/Q errors are the model's less the transistors'. From
the A code where the pole pair crosses into the right half plane Q is
negative, and 1/Q runs on through zero. The table below gives the figures
of the runs ``signoff sim signoff/busq.toml model --corner C --samples 0``
at typ, slow_cold and fast_hot, from the model against the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Trimmed codes f, A
     - 0111, 0101
     - 1000, 1000
     - 1000, 0100
   * - Worst peak error, A codes 1001 to 1111 (A code)
     - 0.86% (1001)
     - 0.05% (1111)
     - 0.12% (1111)
   * - Worst 1/Q error, A codes 1001 to 1111 (A code)
     - +0.0020 (1110)
     - +0.0014 (1110)
     - +0.0027 (1001)
   * - Peak, model and transistors, iref 10% low (MHz)
     - 38.71, 38.47
     - 37.51, 37.57
     - 38.89, 39.02
   * - Peak error, iref 10% low
     - 0.64%
     - 0.15%
     - 0.34%
   * - Q, model and transistors, iref 10% low
     - 8.23, 8.21
     - 8.26, 8.30
     - 7.19, 7.14
   * - 1/Q error, iref 10% low
     - -0.0002
     - +0.0006
     - -0.0010

The Monte Carlo draws each part as a Gaussian about the nominal part with
the covariance of the ten fixed-seed samples' deviations from their mean,
which has rank nine at most, and runs the trim search's rules on the model.
Its sigma(1/Q) therefore repeats the samples' by construction. The model of
the ten samples reads each sample's own set at f0 code 1000, so its spread
at codes 1000, 1000 is in-sample too, and neither spread is a check of the
model. The parts the Monte Carlo loses (74 at typ and 38 at fast_hot) find
no A code inside the Q window, because one A step moves 1/Q by about as
much as the window is wide.

10. Layout
==========

The core is drawn by tools/layout_core.py from the kit's PCells and passes
KLayout DRC with the kit's deck and netgen LVS (``signoff run
signoff/busq_core.toml``). Mnq1 and every Mnq2 unit form one common-centroid
array of 9 x 13 units with a ring of dummies, so every A code keeps its
centroid, and the mirror pairs that set Q are drawn ABBA ABBA.

.. image:: figures/busq_core_layout.png

The table below gives the drawn core's area and capacitance, from the LVS
figure and Magic's extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 61,835 um^2 (296.7 x 208.1 um)
   * - Drawn MIM capacitance
     - 0.63 pF (CA 48 fF, C3 0.58 pF)
   * - Node totals
     - 2.23, 0.85 and 1.01 pF on nodes A, B and C at typ (model bench),
       gates, junctions, wiring and the drawn capacitors
   * - Wiring on nodes A, B and C
     - 412, 133 and 127 fF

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

The figures below are made by tools/plots.py (``make plots``), which names
each run and its corner in doc/figures/captions.txt. Every one simulates the
extracted core. They were drawn before the merged netlist took the drawn
junction areas and before the A trim was centred in the Q window, so their
figures differ slightly from the tables above. ``make plots`` was not run
again.

.. image:: figures/ac_a_codes.png

The AC response over the 16 A codes at f0 code 1000 and typ. A codes 1010
and above oscillate there (dashed), and the trim picks 0101.

.. image:: figures/ac_f_codes.png

The AC response over the 16 f0 codes at A code 1000 and typ. The peak moves
from 31.9 to 50.6 MHz.

.. image:: figures/impulse.png

The impulse response at typ after trim, at the chosen A code 0101 and one
code above. Both decay to under 1.5% of the first peak from 300 to 400 ns.

.. image:: figures/thd_amplitude.png

THD at 40 MHz against the output's peak amplitude at typ after trim. It is
-40.0 dBc at 10 uA.

.. image:: figures/noise_density.png

The output noise density at ss, 85 C, 1.08 V after trim, which integrates to
968 nA from 1 to 200 MHz in the plot's run.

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
       above vss at ss, 85 C and 1.08 V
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
     - f0 trim, static CMOS level. trim_f[2:0] adds bias fingers to 12 fixed
       ones and trim_f3 multiplies the trimmed line by 47/28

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
(``signoff run signoff/busq.toml``) on the extracted core. The rows marked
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
     - 25.0 dB
     -
     -
     -
   * - Rejection after trim
     - at least 18 dB
     - 21.2 dB
     - 21.3 dB
     - 22.2 dB
     -
   * - f0 after trim
     - 38.8 to 41.2 MHz
     - 40.40
     - 39.58
     - 40.43
     - 39.52
   * - Q after trim, ten samples
     - 6.8 to 9.2
     - 7.29 to 8.50
     - 7.06 to 8.73
     - 7.08 to 9.18
     - 7.27 to 8.77
   * - Ringing after 400 ns
     - at most 1%
     - 0.16%
     - 0.19%
     - 0.38%
     -
   * - Decay one A code above the chosen one, ten samples
     - at most 0.5
     - 0.034
     - 0.048
     - 0.051
     - 0.046
   * - Codes f, A chosen
     -
     - 0111, 0101
     - 1000, 1000
     - 1000, 0101
     - 1101, 1100
   * - f0 and Q at code 1000, 1000 before trim
     - printed
     - 41.1 MHz, 18.3
     - 39.6 MHz, 7.9
     - 39.7 MHz, 28.7
     -
   * - THD at f0, 10 uA peak output
     - at most -35 dBc
     - -40.0 dBc
     - -38.3 dBc
     - -45.9 dBc
     -
   * - Start-up, output within 1 uA
     - at most 2000 ns
     - 951 ns
     - 521 ns
     - 1192 ns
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
     - 968 nA (not met)
   * - Dynamic range from -35 dBc to the noise
     - at least 40 dB (stretch)
     - 24.5 dB
     -
     -
     -
   * - f0 after trim with iref 10% low, high
     - 38.8 to 41.2 MHz
     - 40.00, 40.03
     - 40.58, 40.00
     - 40.10, 39.94
     - 39.69, 39.99
   * - Largest f0 step
     - at most 4%
     - 3.92%
     -
     -
     -
   * - Model peak against the transistors
     - at most 3%
     - 0.08%
     - 0.08%
     - 0.00%
     -

The output noise misses its row by a factor of about 4.8. With THD holding
the tap's DC current, the output noise of this single-ended core falls only
as the square root of the core current, so 200 nA would need about 22 times
the current at equal density, far above the power row (doc/dynamic_range.rst
holds the budget and doc/failures.rst the three design attempts). The fully
differential variant cancels HD2 and is the remedy.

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
1100 after trim) lists the ten largest contributions to the output noise,
integrated from 1 to 200 MHz, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Output noise (nA rms)
   * - Mpc2
     - C (mirror output)
     - 373
   * - Mpc1
     - C (mirror input)
     - 364
   * - Mpb
     - B (source)
     - 351
   * - Mpsd
     - C (sink fold)
     - 217
   * - MnA2
     - B (from node A)
     - 212
   * - Mnsc
     - C (sink)
     - 208
   * - Mpp2
     - A (np mirror output)
     - 208
   * - Mpp1
     - A (np mirror input)
     - 207
   * - Mpr
     - npl (return)
     - 204
   * - MnB3
     - C (copy of MnB)
     - 199
   * - Total
     -
     - 968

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

9. Trim yield
=============

The model bench reads the conductance and capacitance between the core's
signal nodes from the extracted core at each corner and solves the node
equations. Its peak lies within 0.08% of the transistors' at every corner
(table in section 3). The loop of the Q-enhancement equation is fitted to the
same network, and its trim search (the transistor search's order of picks)
ran over 10,000 parts a corner with A's unit mismatch from ten fixed-seed
samples (``make model-mc``, seed 1). gm and capacitance spreads are not
drawn, because one part's f0 error is trimmed out with the f0 code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim yield
     - Codes f, A
     - f0 after trim (MHz)
     - Q after trim
   * - typ
     - 100%
     - 0111, 0110
     - 40.39 to 40.51
     - 7.47 to 8.05
   * - slow_cold
     - 100%
     - 1000 or 1001, 1000 or 1001
     - 39.20 to 41.15
     - 7.09 to 8.49
   * - fast_hot
     - 100%
     - 1000, 0101
     - 40.42 to 40.51
     - 7.62 to 8.05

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
   * - Conventional design for the same f0 and Q
     - 1.73 pF, the drawn capacitance over 3Q/(Q^2 + 2) = 0.364 at Q = 8
   * - Wiring on nodes A, B and C
     - 412, 133 and 127 fF

Magic writes every drawn finger as a device, so tools/merge_extracted.py
writes the netlist that the benches simulate: each schematic device once, at
its drawn size, with every capacitor that Magic extracts. The sign-off matches
it against the schematic.

11. Plots
=========

The figures below are made by tools/plots.py (``make plots``), which names
each run and its corner in doc/figures/captions.txt. Every one simulates the
extracted core.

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
968 nA from 1 to 200 MHz.

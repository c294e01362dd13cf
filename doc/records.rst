=====================
busq recorded runs
=====================

The runs below are too long for CI or are kept as a record of a design
choice. Every figure comes from the schematic (every block as transistors,
with junction areas and estimated wire loads), none from an extracted layout
or from the model. Each section names the command that made it.

1. Operating point at the corners
=================================

Node C has no DC path of its own, so Mn5 carries whatever DC error is left at
node A. The startup bench prints the operating point at mid-scale codes
(``signoff sim signoff/busq.toml startup --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - MnB (uA)
     - Mn5 (uA)
     - Mnq1, 64 units (uA)
     - Output DC (uA)
     - Start-up (ns)
   * - slow_cold
     - 28.6
     - 27.6
     - 44.0
     - 0.53
     - 335
   * - typ
     - 35.4
     - 35.9
     - 54.7
     - 0.79
     - 454
   * - fast_hot
     - 43.7
     - 45.3
     - 66.9
     - 2.44
     - 651

2. Output tap against THD and noise
===================================

``make tap-sweep`` copies the project, sets the output tap and its PMOS
return to the finger count for each current, and runs the thd bench at typ
and the noise bench at tt and 85 C (the noise row's temperature) after a full
trim search. The junction areas of the tap stay those of the 192-finger tap.
The design's own tap is 192 fingers, 164 uA at typ and code 1000.

.. list-table::
   :header-rows: 1

   * - Tap (uA)
     - Fingers
     - THD (dBc)
     - Output noise (nA rms)
     - Tap return margin (mV)
   * - 70
     - 82
     - -30.8
     - 347
     - 537
   * - 95
     - 111
     - -33.9
     - 474
     - 525
   * - 120
     - 140
     - -36.6
     - 548
     - 517
   * - 164
     - 192
     - -40.8
     - 737
     - 500

THD follows the tap current as planned, but the output noise grows with the
tap ratio, because the tap multiplies node A's noise current by three. No tap
meets both the THD row (-35 dBc) and the noise row (200 nA) in this
single-ended topology.

3. Noise by device and source margins
=====================================

``signoff sim sweeps/records.toml noise --corner CORNER`` runs the trim
search and ``.noise`` from 1 to 200 MHz at the corner's own temperature. The
margin is PSP's |VDS| - |VDSAT| of each PMOS source. At ss, 85 C and 1.08 V
(the noise row's condition) the trim search stops because the A code range
runs out (Q by impulse 6.22 at code 1111), so no figure exists there.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - typ
     - fast_hot
   * - Output noise (nA rms)
     - 636
     - 683
     - 730
   * - Codes f, A
     - 9, 12
     - 8, 8
     - 9, 5
   * - Margin Mpb (mV)
     - 417
     - 524
     - 582
   * - Margin Mpt (mV)
     - 444
     - 574
     - 679
   * - Margin Mpr (mV)
     - 364
     - 287
     - 192
   * - Margin Mpc (mV)
     - 383
     - 523
     - 638
   * - Margin Mpi (mV)
     - 443
     - 564
     - 674
   * - Mpb (nA)
     - 222
     - 239
     - 255
   * - Mpc1 and Mpc2, each (nA)
     - 190
     - 211
     - 237
   * - Mpp1 and Mpp2, each (nA)
     - 182
     - 197
     - 211
   * - MnA2 (nA)
     - 146
     - 156
     - 164
   * - Mpsd (nA)
     - 134
     - 144
     - 157
   * - Mnsc (nA)
     - 127
     - 137
     - 148

The largest contributions are the PMOS sources and mirrors that feed nodes B
and C and the mirror into node A. They add in power to the total.

4. Trim search at the f0 code ends
==================================

``make trim-ends`` runs the trim bench at typ with the f0 code held at 0000
and 1111. The A code that the search needs is 1000 at both ends, so the
Norton source's DC draw does not disturb the A trim.

.. list-table::
   :header-rows: 1

   * - f0 code
     - f0 (MHz)
     - Q
     - A code
     - Ring after 400 ns (%)
   * - 0000
     - 32.2
     - 8.47
     - 1000
     - 0.87
   * - 1111
     - 47.9
     - 7.82
     - 1000
     - 0.05

5. Reference at the ends of its tolerance
=========================================

The trim_iref_low and trim_iref_high benches of the sign-off run the trim
search with iref at 0.9 and 1.1 times its nominal value at each corner, and
the project's rows f0_iref_low and f0_iref_high hold their f0 to the
specification's window. The table below is from the last full sign-off run.
The crossings with iref at its ends are not run yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at iref 0.9 (MHz)
     - f0 at iref 1.1 (MHz)
   * - typ
     - 40.37
     - 39.78
   * - slow_cold
     - 39.76
     - 40.10
   * - fast_hot
     - 40.24
     - 40.49

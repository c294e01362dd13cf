===========================
busq dynamic range budget
===========================

This note sets the THD and noise of the single-ended busq core against each
other with the core's own numbers. Every figure comes from the schematic
(every block as transistors, with junction areas and estimated wire loads).
Each table names the run that made it.

1. Distortion
=============

The resonator holds node A close to a sine, so the distortion comes from the
two diode-loaded nodes whose current is shared with a capacitor. A square-law
diode carrying a signal current i on a DC current I has a voltage whose
second harmonic is i/(8 I) of the fundamental. Its own mirror copies undo
that exactly, but the capacitor current at the node follows the distorted
voltage, so part of it reaches the output.

- Node A carries i_out/k, where k = I_tap/I_q1 = 3 is the output tap ratio.
  Its share of HD2 at the output is set by the tap's DC current. The first
  cut's tap sweep (``make tap-sweep``, typ) gave -30.8, -33.9, -36.6 and
  -40.8 dBc at 70, 95, 120 and 164 uA.
- Node B carries the same signal current as Mnq1 (MnA2 is a copy of Mnq1),
  so its modulation is i_out/(k I_B). With k = 3 and I_B = 29 uA at
  slow_cold, m_B = 0.115 at 10 uA peak, which gave node B an HD2 of
  -34.6 dB and the output -35.2 dBc (design attempt 3).
- The np mirror and npl carry the same internal signals, and their voltages
  show an HD2 of -31 to -36 dB.

Every internal signal scales with i_out/k, so THD at 10 uA peak depends on
k itself as well as on I_tap and I_B. Lowering k to cut noise raises every
internal share, which is why the kept design has k = 3.5.

2. Noise
========

Noise current at node A reaches the output through the tap and the
resonance. Noise at nodes B and C reaches npl with a gain of about Q0, the
unenhanced Q, and is then mirrored into node A. At f0 the gains are

    out = k (Q/Q0) i_A            (node A)
    out = k Q i_B                 (nodes B and C)

and the noise bandwidth is (pi/2) f0/Q. Each transistor adds 4kT gamma gm,
so with THD holding k, I_tap and I_B fixed, every term falls only as
1/sqrt(core current) at constant current density. Reaching 200 nA from
943 nA therefore needs about 22 times the core current at equal density,
far above the 1.5 mW of the power row (0.95 mW at typ now). The output
noise also grows with the trimmed Q, which the A step of 3 units places
anywhere in 7.2 to 9.0.

The table below gives the ten largest contributions at the noise row's
condition (ss, 85 C, 1.08 V, cap wcs) after trim, from
``signoff sim signoff/busq.toml noise --corner slow_cold --at temp=85`` on
the kept design (codes f 13, A 12, Q = 9.04). The target is each device's
share of 170 nA at the same proportions.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Output noise (nA rms)
     - Target for 170 nA (nA rms)
   * - Mpc2
     - C (mirror output)
     - 366
     - 66
   * - Mpc1
     - C (mirror input)
     - 362
     - 65
   * - Mpb
     - B (source)
     - 342
     - 62
   * - Mpsd
     - C (sink fold)
     - 221
     - 40
   * - MnA2
     - B (from node A)
     - 206
     - 37
   * - Mnsc
     - C (sink)
     - 206
     - 37
   * - MnB3
     - C (copy of MnB)
     - 200
     - 36
   * - Mpp2
     - A (np mirror output)
     - 197
     - 35
   * - Mpp1
     - A (np mirror input)
     - 193
     - 35
   * - Mpr
     - npl (return)
     - 189
     - 34
   * - Total
     -
     - 943
     - 170

Nodes B and C hold about three quarters of the noise power. Their devices
carry the DC that node B's gm and THD need, and each reaches the output with
the full gain k Q.

3. Node swings
==============

The swings below are the 40 MHz amplitudes at 10 uA peak output, from the
thd bench at slow_cold on the kept design (codes f 9, A 9).

.. list-table::
   :header-rows: 1

   * - Node
     - Amplitude (mV)
     - HD2 (dB)
   * - na
     - 5.7
     - -39.7
   * - nb
     - 6.2
     - -36.8
   * - nc
     - 10.3
     - -53.7
   * - np
     - 10.4
     - -35.9
   * - npl
     - 8.0
     - -33.2
   * - in
     - 2.9
     - -43.8

4. Headroom
===========

The worst stack is the np branch at ss, 85 C, 1.08 V and the top codes:
VSG(Mpp1) + VDS(Mcas) + npl, with npl above the VDsat of MnB2, Mn5 and the
Mnq2 units. The table below compares the first cut with the kept design at
codes 1111/1111, from the headroom bench
(``signoff sim signoff/busq.toml headroom --corner slow_cold --at temp=85``).

.. list-table::
   :header-rows: 1

   * - Item
     - First cut
     - Kept design
   * - VSG(Mpp1) (V)
     - 0.606
     - 0.486
   * - np (V)
     - 0.474
     - 0.594
   * - npl (V)
     - 0.404
     - 0.397
   * - Margin Mcas (mV)
     - -140
     - 39
   * - Margin Mcas2 (mV)
     - -130
     - 13
   * - Margin MnB3, MnB2, Mn5 (mV)
     - 38, 62, 62
     - 64, 89, 94
   * - Margin Mpcr, cascode bias (mV)
     - -187
     - -68

Mpcr only feeds the cascode bias, and in triode it lowers vcas a little. The
np mirror's VSG fell because Mpa now carries most of Mnq1's DC, so the mirror
carries 26 uA at typ instead of 55 uA.

5. Design attempts
==================

Three changes were tried against this budget. Each is recorded with its
figures in the design failures (entries 11 to 13). The third was then
adjusted for THD at the cold crossings and for the f0 and A trim ranges
(entries 15 to 17), which gives the kept design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise at the noise condition (nA rms)
     - THD typ / slow_cold (dBc)
     - Kept
   * - 1
     - node B current cut by 30% on short devices, Mnq1's DC off the np
       mirror, 1:4 input copy
     - 628
     - -33.8 / -32.4
     - no, THD
   * - 2
     - mirror DC partly restored
     - not run
     - -35.3 / -33.8
     - no, THD
   * - 3
     - node B back in strong inversion at 33 uA, cascodes biased from a
       replica of MnB
     - 745
     - -37.4 / -35.2
     - as the base
   * - kept
     - attempt 3 with node B at 44 uA, tap 3.5 x Mnq1, A step 3 units,
       f0 trim over 2.5 times
     - 943
     - -39.5 / -37.3
     - yes

The noise row stays unmet in this single-ended core. Its best figure is
628 nA (attempt 1, which misses the THD row) and 943 nA on the kept design.
The fully differential variant, which cancels HD2 and so frees the DC that
node B now spends on THD, is the way to close it.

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
  slow_cold, m_B = 0.115 at 10 uA peak, which gives node B an HD2 of
  -34.6 dB and the output -35.2 dBc.

THD at 10 uA peak therefore depends on I_tap and on k I_B. Lowering k to cut
noise raises node B's share unless I_B rises with it.

2. Noise
========

Noise current at node A reaches the output through the tap and the
resonance. Noise at nodes B and C reaches npl with a gain of about Q0, the
unenhanced Q, and is then mirrored into node A. At f0 the gains are

    out = k (Q/Q0) i_A            (node A)
    out = k Q i_B                 (nodes B and C)

and the noise bandwidth is (pi/2) f0/Q. Each transistor adds 4kT gamma gm,
so with THD holding I_tap and k I_B fixed, every term falls as
1/sqrt(core current) at constant current density. Reaching 200 nA from
745 nA therefore needs about 14 times the core current at equal density,
far above the 1.5 mW of the power row.

The table below gives the ten largest contributions at the noise row's
condition (ss, 85 C, 1.08 V, cap wcs) after trim, from
``signoff sim signoff/busq.toml noise --corner slow_cold --at temp=85`` on
the kept design (codes f 13, A 11). The target is each device's share of
170 nA at the same proportions.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Output noise (nA rms)
     - Target for 170 nA (nA rms)
   * - Mpc2
     - C (mirror output)
     - 276
     - 63
   * - Mpc1
     - C (mirror input)
     - 272
     - 62
   * - Mpb
     - B (source)
     - 272
     - 62
   * - MnA2
     - B (from node A)
     - 175
     - 40
   * - Mpp2
     - A (np mirror output)
     - 170
     - 39
   * - Mpp1
     - A (np mirror input)
     - 167
     - 38
   * - Mpsd
     - C (sink fold)
     - 166
     - 38
   * - Mnsc
     - C (sink)
     - 155
     - 35
   * - MnB3
     - C (copy of MnB)
     - 150
     - 34
   * - Mpr
     - npl (return)
     - 134
     - 31
   * - Total
     -
     - 745
     - 170

Nodes B and C hold about three quarters of the noise power. Their devices
carry the DC that node B's gm and THD need, and each reaches the output with
the full gain k Q.

3. Node swings
==============

The swings below are the 40 MHz amplitudes at 10 uA peak output, from the
thd bench at slow_cold on the kept design (codes f 9, A 8).

.. list-table::
   :header-rows: 1

   * - Node
     - Amplitude (mV)
     - HD2 (dB)
   * - na
     - 6.6
     - -38.6
   * - nb
     - 9.5
     - -34.6
   * - nc
     - 15.5
     - -52.9
   * - np
     - 12.0
     - -35.0
   * - npl
     - 9.2
     - -32.1
   * - in
     - 3.2
     - -43.0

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
     - 0.485
   * - np (V)
     - 0.474
     - 0.595
   * - npl (V)
     - 0.404
     - 0.397
   * - Margin Mcas (mV)
     - -140
     - 40
   * - Margin Mcas2 (mV)
     - -130
     - 15
   * - Margin MnB3, MnB2, Mn5 (mV)
     - 38, 62, 62
     - 64, 89, 91
   * - Margin Mpcr, cascode bias (mV)
     - -187
     - -66

Mpcr only feeds the cascode bias, and in triode it lowers vcas a little. The
np mirror's VSG fell because Mpa now carries most of Mnq1's DC, so the mirror
carries 26 uA at typ instead of 55 uA.

5. Design attempts
==================

Three changes were tried against this budget. Each is recorded with its
figures in the design failures (entries 11 to 13).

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
     - yes

The noise row stays unmet in this single-ended core. Its best figure is
628 nA (attempt 1, which misses the THD row) and 745 nA on the kept design.
The fully differential variant, which cancels HD2 and so frees the DC that
node B now spends on THD, is the way to close it.

===========================
busq design review findings
===========================

The table below keeps the findings against the busq plan. R1 to R10 come
from the first review of the plan, R11 and R12 from a second reading of
the plan and the specification, R13 to R17 from a reading of the first
transistor-level cut, R18 to R25 from a reading of the drawn core, its
benches and its model, R26 to R30 from a review of the fully
differential variant busq_fd before its first cut, R31 to R36 from a
reading of busq_fd's first cut and of busq's model, and R43 to R45 from
runs of busq's drawn core at tt, -20 C, 1.32 V, at held codes and at ff,
-20 C, 1.32 V. Each
names the failing case, its severity, the fix or the reason for none, and
the bench, test or run that covers it.
A covering run that comes with later work is marked as later.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - THD at 10 uA peak has no margin with a 70 uA output tap, and the
       lowest f0 code at a fast, cold crossing leaves about 39 uA.
     - high
     - The output tap is 3.5 x MnA2 (197 uA at typ and code 1000), and
       the reference is PTAT. The tap was raised from 3 x Mnq1 when the
       cold crossings gave -34 dBc.
     - thd bench at every corner (rows thd, thd_typ); ``make tap-sweep`` at
       95, 145 and 245 uA and thd at every crossing, recorded in the
       records.
   * - R2
     - The noise budget left out the current sources and the input stage.
     - high
     - The input copy is 1:4, and the noise is counted device by device.
     - noise bench at ss, 85 C and 1.08 V (row noise), which prints the
       largest contributions; the noise table by device in the dynamic
       range budget. The row is open at 943 nA (R13).
   * - R3
     - Headroom was budgeted at slow_cold only, but the noise condition
       runs the f0 trim to its top code.
     - high
     - Headroom is read at both conditions with the codes the trim picks.
     - noise bench prints the chosen codes and the saturation margin of
       the PMOS sources; the headroom bench prints every device's margin
       at codes 1111/1111 (R14).
   * - R4
     - A trim unit switched by its bit's complement fails no row, because
       the trim search only reorders the codes.
     - high
     - The codes bench holds Q rising with the A code and f0 rising with
       the f0 code.
     - codes bench (rows a_monotonic, f_monotonic); the planted fault
       tests/faults/trim_a3_complement.patch, which fails function_typ
       (11.8 dB) and a_monotonic.
   * - R5
     - The Norton resistor's DC draw does not follow the f0 trim.
     - medium
     - busq_input runs on the untrimmed line vbq, and the input copy's DC
       returns into node A from vbq.
     - ``make trim-ends`` runs the trim bench at typ with the f0 code held
       at 0000 and 1111, recorded (the A code moves from 0110 to 0111).
       The fast, cold crossing trims to f0 code 0000 or 0001, recorded.
   * - R6
     - Loss at nodes B and C was left out of the A budget, so mid-scale Q
       falls short.
     - medium
     - N0 is set from the runs at the corners and crossings (N0 = 1, A step
       3 units). The net loss is far larger than planned and moves with
       the corner. Drain cascodes biased from a replica of MnB and a node
       C sink folded from vbp cut that spread, and the A trim covers every
       corner, crossing and sample (codes 2 to 12 nominal).
     - codes bench (q_per_code); trim bench prints code_a at every corner
       and sample.
   * - R7
     - Node C has no DC path, so every DC error at node A ends in Mn5.
     - medium
     - Each DC returns from a line of its own, finger for finger, and the
       copies at np sit under drain cascodes. Mn5 is within 0.95 to 1.02
       of MnB at the corners and 0.95 to 1.07 at the crossings.
     - startup bench prints Mn5 and MnB currents at every corner; the
       table in the records. The model bench is later.
   * - R8
     - The f0 trim budget asked for 4.2% steps.
     - low
     - The f0 trim is held by its step and order.
     - codes bench (rows f0_step, f_monotonic).
   * - R9
     - The rejection note ignored the source's tilt toward 20 MHz.
     - low
     - The note in the limits was corrected, the 18 dB limit stands.
     - select and trim benches (rows function_typ, function).
   * - R10
     - A fault aimed at the q row reruns every trim search.
     - low
     - Circuit faults aim at the short select and codes benches.
     - the trim_a[3] fault entries in the sign-off; CI time in the README.
   * - R11
     - The iref pin had no tolerance. A reference 15% high at a fast, cold
       crossing where code 0001 already gives 40 MHz leaves f0 more than
       3% high, and every row passes because the benches feed exactly
       20 uA.
     - high
     - The pin table gives iref a tolerance of +-10%. The f0 trim now spans
       2.5 times in current, and the trim search runs with iref at both
       limits.
     - trim_iref_low and trim_iref_high benches at the three corners and
       at ss, 85 C, 1.08 V (rows f0_iref_low, f0_iref_high and their
       _hot_slow versions); every crossing with iref at each limit by
       ``make crossings``, recorded.
   * - R12
     - The startup row took its final value from the end of the same
       transient, so a core that never starts, or starts in a wrong state,
       passes.
     - high
     - The final value comes from a separate operating point at the same
       codes, and nodes A, B and C must end within 5 mV of their operating
       point or the bench fails.
     - startup bench; tests/test_post.py (test_startup_stuck_node_fails).
   * - R13
     - The core is about 8 dB short of the noise row, and THD and noise pull
       against each other through the tap current and node B's current.
     - high
     - The dynamic range budget gives the relations with the core's numbers.
       Three design attempts were recorded. The kept design meets every row
       but noise, 943 nA at the noise condition, and the best figure is
       628 nA (attempt 1, which misses THD). The row stays open.
     - noise bench at ss, 85 C, 1.08 V (row noise); dr bench; the dynamic
       range budget and the design failures, entries 11 to 13.
   * - R14
     - Q could not reach 8 at ss, 85 C, 1.08 V with cap wcs, because the
       drain cascodes sat in triode at the top f0 code.
     - high
     - Mnq1's DC comes mostly from Mpa, so the np mirror's VSG fell, and the
       cascode bias is a replica of MnB. The A step is 3 units. The A
       code needed there is 12, with the three corners at 5 to 9 and the
       fast, cold crossing at 2.
     - rows f0_hot_slow, q_hot_slow (ten samples) and
       stable_above_hot_slow; the headroom bench (row headroom_hot_slow,
       printed) at codes 1111/1111; the headroom table in the records.
   * - R15
     - With iref 10% low at the same condition the f0 trim ran out.
     - high
     - The f0 trim spans 2.66 times in current (12 fixed fingers, ratio bit
       47:28), and typ trims to code 0111, which leaves the top codes for
       the slow, hot part and the bottom code for the fast, cold one.
     - rows f0_iref_low_hot_slow and f0_iref_high_hot_slow; the crossings.
   * - R16
     - The top A codes oscillate, so a blank trim register could start an
       oscillator.
     - medium
     - The pin table names A code 0000 as the reset code. Its AC Q is 2.5
       to 3.4 at typ, slow_cold and fast_hot (codes bench of the sign-off
       run of 2026-12-25, extracted core).
     - codes bench at every corner (row reset_code_q); the crossings.
   * - R17
     - The bench drove the iref pin from a behavioural source, so the pin's
       compliance was never simulated.
     - medium
     - The fixture feeds iref, and the load's reference, through 10/4 um
       sg13_lv mirrors from the bench's PTAT current.
     - every bench through the fixture; the crossings.
   * - R18
     - Q comes mostly from loop phase, not from Q-enhancement. The Mnq2
       units give A of about 0.25 at the chosen code, and the phase of the
       np and Mpc mirrors (wide PMOS gates at L = 0.5 um) adds the
       equivalent of about 0.55. The capacitance ratio 3Q/(Q^2 + 2) does
       not apply to such a core.
     - high
     - The datasheet and README state Q0, A and the loop phase's share of
       Q at each corner, and the node totals of nodes A, B and C replace
       the conventional-design row. The fully differential variant removes
       both inverting mirrors. The sign-off run gives Q0 = 1.03, 0.98 and
       1.05, A = 0.25, 0.38 and 0.20 and a phase share of 71, 56 and 76% at
       typ, slow_cold and fast_hot, and node totals of 2.23, 0.85 and
       1.01 pF at typ.
     - model bench at every corner (q0, a_chosen, a_phase_equivalent,
       phase_share, ca_pf, cb_pf, c3_pf, printed); the datasheet's
       characteristics and layout tables.
   * - R19
     - A trim holds at one corner only. Codes trimmed at typ and held move
       f0 and Q far outside their windows at 85 C and 1.08 V and at -20 C
       and 1.32 V, and a fast part trimmed warm oscillates at -20 C.
     - high
     - The datasheet states that the host re-trims over temperature and
       supply, with the figures of a recorded held-trim sweep.
     - ``make held-trim`` (held mode of the trim search), recorded in the
       records.
   * - R20
     - One A step moves 1/Q by 0.027 to 0.050 against a window of 0.038,
       so trimmed parts sat at the window's edges.
     - medium
     - The four bits stay. The trim search keeps, among the codes whose
       impulse Q lies in the window and whose next code up decays, the one
       nearest Q = 8 in 1/Q. The trim yield comes from the model's Monte
       Carlo.
     - trim bench at every corner and sample (row q);
       tests/test_trim.py (test_settle_centres_*); ``make model-mc``.
   * - R21
     - The model's row compared the filter with its own linearisation, its
       loop was fitted to that network, and its Monte Carlo drew only the
       Mnq2 units' mismatch.
     - high
     - The loop takes every parameter from block benches at the same
       corner with nothing fitted to a peak or a Q. model_f0 compares the
       loop's peak with the whole filter's at all 16 f0 codes and at the
       trimmed codes, and the Monte Carlo draws from the ten samples' own
       parameter sets. The sign-off run gives 0.95, 0.67 and 1.05% at typ,
       slow_cold and fast_hot, 1/Q within 0.003 over A codes 0000 to 1000,
       and sigma(1/Q) of 0.0127, 0.0167 and 0.0095 against the samples'
       0.0128, 0.0169 and 0.0097.
     - model bench at every corner (row model_f0, with the 1/Q errors and
       both spreads printed); tests/test_model*.py.
   * - R22
     - f0 and Q depend on the DC that the driver draws from in.
     - medium
     - The pin table states the driver's DC draw that the trim assumes and
       that trim is done with the system's own driver.
     - the trim bench with an AC-coupled 20 kOhm source at ss, 85 C,
       1.08 V, recorded in the records.
   * - R23
     - The merged extraction kept the schematic's junction areas, short of
       the drawn diffusion on the mirror nodes.
     - medium
     - tools/merge_extracted.py writes each device's drawn AS, AD, PS and
       PD, summed over its fingers.
     - tests/test_merge_extracted.py (test_junctions_are_the_drawn_fingers_summed,
       test_schematic_junctions_are_not_left_in); every bench.
   * - R24
     - The core bench fed vbq and vbp from behavioural sources.
     - low
     - The core bench feeds them through sg13_lv mirrors from bench
       currents.
     - core bench (row core_f0 of the drawn core's sign-off).
   * - R25
     - The output DC was quoted at mid-scale codes only, while it reaches
       most of the 10 uA peak at the trimmed codes of the extreme
       conditions.
     - low
     - The pin table gives the output DC at the trimmed codes over the
       corners and crossings.
     - startup bench at the trimmed codes in ``make crossings``, recorded.
   * - R26
     - busq_fd's Q budget had no drain conductance. With NMOS gm/gds of 33
       to 40, uncascoded copies add about 0.1 gm1 of loss a node, so Q at
       code 1000 falls to about 3 and rests on gds, which moves with the
       corner.
     - high
     - A loss budget of at most 0.05 gm1 a node, by cascodes where
       headroom allows, N0 from the first typical run, and a startup bench
       at the reset and top A codes. The first cut misses the loss budget
       (0.12 to 0.19 gm1 a node over the corners, design failures entry
       23), because the nodes sit at 0.34 to 0.55 V and leave no room for a
       cascode. N0 = 34 with a one-unit step of 1/40 absorbs the loss at
       typ, and A code 1111 oscillates at slow_cold (entry 24).
     - codes bench at every corner (Q per code); startup bench at A codes
       0000 and 1111 (rows startup_reset_state, startup_top_state); the
       headroom bench.
   * - R27
     - At L = 2 um the loop's copies lag 5 to 9 degrees, over the 3 degree
       budget, and the drawn capacitors could not be twice their node's
       parasitics on both nodes.
     - medium
     - Every loop device of busq_fd is built of one 0.15/1 um finger. One
       copy lags 0.7 to 0.9 degrees at 40 MHz, so the loop's excess phase
       is 1.4 to 1.8 degrees. CA = CB = 1.71 pF, about five times each
       node's gates and estimated wiring.
     - codes bench (Q per code at every corner); the loop phase of the
       busq_fd model is later work.
   * - R28
     - The noise and power budgets of busq_fd assumed different currents.
     - medium
     - About 57 uA a node on node B and 38 uA on Mnq1, 352 uA a side, 1.13 mW
       at typ. The noise is counted device by device by the noise bench.
     - power bench (row power); noise bench at ss, 85 C, 1.08 V (row noise)
       with its largest contributions.
   * - R29
     - The published C3 and Mn5 branch turns integrator B into an all-pass
       for the common mode in a differential core, so the common-mode loop
       rings.
     - medium
     - Node B's loss is cancelled by a crossed copy of MnB (MnBx), whose
       common-mode conductance is 2 gmB. The C3 branch is not used.
     - cm bench, an in-phase impulse that must decay at every corner (row
       cm_decay).
   * - R30
     - The area budget of 150 x 150 um repeats a figure that the drawn
       single-ended core missed by 2.7 times.
     - low
     - The area of busq_fd is a printed figure, budgeted from busq_core's
       row density, once its core is drawn.
     - later: the drawn busq_fd core's LVS area figure.
   * - R31
     - Q of busq_fd rests on drain loss. The NMOS drains load each node
       with 0.114 to 0.192 gm1 over five conditions, the corners need A
       codes 6.7 to 11.6, codes 0000 to 0101 are never used, the top code
       oscillates at slow_cold and codes trimmed at 27 C give Q 9.21 at
       -20 C and 6.40 at 85 C.
     - high
     - Mnq1, the trim units, MnB and MnBx moved to 0.15/2 um fingers, so
       one A unit is 0.009 of 1/Q. Cascodes were ruled out because the
       nodes sit at one VGS, 0.35 V at fast_hot. The loss spread still
       misses its 0.03 gm1 budget, so the fixed Mnq2 units are 0.15/1 um,
       whose current ratio to the 2 um units follows the loss over
       temperature and process (design failures, entries 27 to 29). The
       trimmed A codes span 0101 to 1001 over the corners and samples, and
       codes trimmed at typ hold Q within the window at -20 and 85 C.
     - loss bench at every corner and at ss, 85 C, 1.08 V (rows loss_a,
       loss_b and their hot_slow rows, printed); codes bench (Q per code);
       startup bench at A code 1111 (row startup_top_state); held bench
       (rows held_q_cold, held_q_hot); ``make crossings`` with the loss
       bench at every crossing.
   * - R32
     - f0 with held codes follows the bias chain's drain voltages, -3.0 and
       +2.7% at 1.08 and 1.32 V, because Mnbp and Mnb3 and the bench's
       reference mirror copy at a drain voltage that follows the supply.
     - high
     - Both sides of busq_bias's vbn to vbp mirror are cascoded from one
       long diode, so vbp's current moves -0.49 and +0.41% over the supply,
       and the bench reference is cascoded (43 MOhm at typ). Codes held from
       typ move busq_fd's f0 by -1.5% at worst over 1.08 to 1.32 V
       (design failures, entries 26 and 30).
     - held bench at typ (row held_f0_supply and the bias chain's operating
       points at 1.08, 1.2 and 1.32 V).
   * - R33
     - The f0 trim's top is short at ss, 85 C, 1.08 V with iref 10% low,
       and the bottom f0 step is 4.50% against 4%.
     - medium
     - busq_fd's CA and CB went from 1.71 to 1.36 pF with the added gates,
       so f0 at mid-scale codes rose about 6% at typ.  Each trim
       bit of busq_bias scales its own side of the chain, so the steps are
       6.5 to 6.9% of the current over 2.68 times. The largest f0 step is
       4.06% on the closed core, still over 4%, and stays open (entry 25).
     - trim_iref_low at ss, 85 C, 1.08 V with ten samples (rows
       f0_iref_low_hot_slow, q_iref_low_hot_slow); codes bench (row
       f0_step).
   * - R34
     - busq's model is the extracted core's G and C at 40 MHz, read at f0
       codes 0000, 1000 and 1111, so the row model_f0 is in-sample there
       and at the trimmed f0 code 1000 of slow_cold and fast_hot. Its
       Monte Carlo draws a Gaussian fitted to the ten samples' deviations,
       so its sigma(1/Q) repeats theirs. The README said that the model
       reads codes no comparison uses.
     - medium
     - busq's documents describe the model as it is. The model bench
       prints the model against the transistors at A codes 1001 to 1111 at
       the trimmed f0 code and at the trimmed codes with iref 10% low. At
       typ, whose trimmed f0 code 0111 no bench read, it holds f0 within
       0.86% and 1/Q within 0.0020, and with iref low within 0.64% and
       0.0002. busq_fd's
       model, written as its named equations and compared where it read
       nothing, comes with later work.
     - model bench at every corner (printed rows model_upper_a_f0,
       model_upper_a_inv_q, model_iref_low_f0, model_iref_low_inv_q);
       tests/test_model_bench.py (test_inverse_q_errors_*),
       tests/test_model.py (test_iref_scale_*); later: busq_fd's model
       bench.
   * - R35
     - With codes held from 27 C, 1.2 V, busq_fd runs from 42.99 MHz and Q
       9.33 to 37.00 MHz and Q 6.27 over the temperature and supply ends,
       and a part trimmed at fast_hot and run at -20 C rings for 4.7% at
       400 ns.
     - medium
     - Q by R31. f0 follows gm at a constant reference, and the datasheet
       states that the host trims again over temperature. An on-chip
       reference is a later mode.
     - held bench (rows held_q_cold, held_q_hot, held_f0_supply; f0 at -20
       and 85 C printed).
   * - R36
     - Comments disagree with the sizes (busq_bias Mpbp, busq_input Mpi),
       and the noise table is per instance, which hides the Q-setting
       array's share.
     - low
     - The comments give the measured currents. The noise bench groups
       its table by device role over both halves, with the per-instance
       table below it.
     - noise bench at ss, 85 C, 1.08 V (noise_role_* figures); reading of
       the cells.
   * - R43
     - At tt, -20 C, 1.32 V the drawn core's A step reached 0.048 against
       the 0.0384 window, and one sample found no A code.
     - medium
     - Trim units switched at their sources, returns beside their switch.
     - rows a_step, a_step_cold_high, q_cold_high.
   * - R44
     - The datasheet said no held condition oscillates, yet slow and fast
       parts trimmed at 85 C, 1.08 V oscillate at -20 C, 1.32 V.
     - low
     - Sentence withdrawn. The re-trim statement says held codes can
       oscillate.
     - reading of the datasheet.
   * - R45
     - At ff, -20 C, 1.32 V the mean 1/Q at A code 0000 lay only 1.85
       sigma above 1/9.2, so fast parts could find no A code.
     - low
     - Three more Mnq1 units, a fixed loss at node A.
     - rows q_fast_cold, a_room, a_room_fast_cold.

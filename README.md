# busq

busq is a current-mode second-order band-pass filter IP for the IF channel-select
path of a low-power receiver on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-20 to 85 C). It is centred at 40 MHz with a Q of 8. Two current-mode
integrators form a resonator loop, and Q is set by Q-enhancement: the
positive-feedback gm ratio A of the pair Mnq1:Mnq2 gives
Q = sqrt(gmB·CA/(gmA·CB))/(1 - A). A 4-bit static trim sets A and a 4-bit
static trim sets the bias, and with it f0. The design ports "A CMOS
Current-Mode Band-Pass Filter with Small Chip Area" (Maruyama, Hyogo and
Sekine, AP-ASIC 2002, Sections 2 and 3) from 3 V to 1.2 V.

The circuit is hand-written ngspice SPICE in `cells/`, one block a file. The
core (both integrators and the Q-setting pair with its trim copies) is drawn
by `tools/layout_core.py` from the kit's PCells, passes KLayout DRC and
netgen LVS, and every bench simulates its extracted netlist. The bias block
and the input stage stay schematic, with junction areas and estimated wire
loads.

## 1 Block diagram

```
  iref --> busq_bias --vbp (trimmed, trim_f[3:0])------------------+
               |                                                   |
               +--vbq (untrimmed)--+                               |
                                   v                               v
  in --> busq_input ==v(in)==> busq_intg_a --- node A ------> busq_intg_b
                                   ^   |         ^   (node B, C3 and Mn5,
                                   |   |         +--- np mirror ---+
                                   |   +--> 3x output tap --> out
                                   +------ busq_qset (Mnq1:Mnq2, trim_a[3:0])
```

## 2 Results

The table below gives the figures of the sign-off run `signoff run
signoff/busq.toml` of 2026-12-25, on the design with Mnq1 of 67 units (three
more than MnA2) and the A trim's units switched at their sources. The core
is simulated from its extraction (the merged netlist of section 6, with
every capacitor that Magic extracts), and the bias block, the input stage
and the testbench load from their schematics with junction areas and
estimated wire loads. The sign-off labels such a run "schematic", because
part of it is. The model's row compares the model's peak with the
transistors' at every f0 code and at the trimmed codes (the datasheet's
section 9, "Model and trim yield", describes the model), and the rows marked
"out of sample" compare it where it read nothing. The rows marked "ten
samples" give the range over ten fixed-seed mismatch samples. The others are
nominal. The column "ss, 85 C" is the noise row's condition (ss, 85 C,
1.08 V, cap wcs). The last column names the bench that printed the figure.

| Figure | Limit | typ | slow_cold | fast_hot | ss, 85 C | Run |
|--------|-------|-----|-----------|----------|----------|-----|
| Rejection at mid-scale codes | at least 18 dB | 20.9 dB | | | | select |
| Rejection after trim | at least 18 dB | 21.0 dB | 21.9 dB | 21.6 dB | 20.9 dB | trim |
| f0 after trim | 38.8 to 41.2 MHz | 40.37 | 39.36 | 40.56 | 39.89 | trim |
| Q after trim | 6.8 to 9.2 | 7.57 | 8.78 | 8.58 | 7.55 | trim |
| Q after trim, ten samples | 6.8 to 9.2 | 7.26 to 9.10 | 7.45 to 8.70 | 7.49 to 8.76 | 7.22 to 9.00 | trim |
| 1/Q step from the chosen A code to either neighbour, nominal and ten samples (own row) | at most 0.0384 | 0.030; 0.030 to 0.031 | 0.030; 0.029 to 0.031 | 0.029; 0.029 to 0.030 | 0.031; 0.029 to 0.031 | trim |
| 1/Q at A code 0000 and the trimmed f0 code, ten samples, mean less three standard deviations (own row) | at least 0.1087 | | | 0.287 | | trim |
| Ringing after 400 ns | at most 1% | 0.14% | 0.35% | 0.25% | 0.14% | trim |
| Decay at the chosen A code, ten samples, worst | at most 0.5 | 0.017 | 0.014 | 0.014 | 0.017 | trim |
| Decay one A code above, ten samples, worst | at most 0.5 | 0.051 | 0.044 | 0.043 | 0.050 | trim |
| Codes f, A chosen | | 0111, 0111 | 0111, 1010 | 1001, 0111 | 1100, 1101 | trim |
| f0 at code 1000, untrimmed | printed | 41.37 MHz | 41.43 MHz | 39.10 MHz | 36.90 MHz | trim |
| Q at code 1000, untrimmed | printed | 9.4 | 5.7 | 11.9 | 3.9 | trim |
| THD at 10 uA peak output | at most -35 dBc | -40.6 dBc | -38.0 dBc | -47.7 dBc | | thd |
| Start-up, output within 1 uA | at most 2000 ns | 550 ns | 408 ns | 605 ns | | startup |
| Power at 1.2 V | at most 1.5 mW | 1.01 mW | | | | power |
| Output noise, 1 to 200 MHz | at most 200 nA | | | | 905 nA, open | noise |
| Dynamic range (stretch) | at least 40 dB | 25.0 dB | | | | dr |
| Q at the reset code 0000 (own row) | 1 to 100 | 2.83 | 2.31 | 3.10 | | codes |
| Q rises with the A code (own row) | 1 | 1 | | | | codes |
| f0 rises with the f0 code (own row) | 1 | 1 | | | | codes |
| Largest f0 step (own row) | at most 4% | 3.46% | | | | codes |
| f0 after trim, iref 10% low and high (own rows) | 38.8 to 41.2 MHz | 39.55, 39.64 | 39.95, 39.99 | 39.81, 39.85 | 40.26, 40.41 | trim_iref_low, trim_iref_high |
| Least saturation margin at codes 1111, 1111 (printed) | | | | | -129 mV (Mpcr, cascode bias) | headroom |
| Core alone, peak at A code 0011 (own row, busq_core.toml) | 30 to 50 MHz | 42.8 MHz | 42.4 MHz | 40.5 MHz | | core |
| Model peak against transistors, worst of 16 f0 codes and the trimmed codes | at most 3% | 0.16% | 0.26% | 0.16% | | model |
| Model 1/Q error over A codes 0000 to 1000, worst (printed) | | -0.0009 | -0.0015 | -0.0010 | | model |
| Model peak against transistors, A codes 1001 to 1111 at the trimmed f0 code, worst (printed, out of sample) | | 0.21% | 0.25% | 0.07% | | model |
| Model 1/Q error, A codes 1001 to 1111 at the trimmed f0 code, worst (printed, out of sample) | | +0.0009 | +0.0017 | +0.0012 | | model |
| Model peak against transistors, trimmed codes, iref 10% low (printed, out of sample) | | 0.16% | 0.27% | 0.09% | | model |
| Model 1/Q error, trimmed codes, iref 10% low (printed, out of sample) | | -0.0004 | -0.0016 | +0.0002 | | model |
| Q0 (2 pi f0 CA/gm1) at the trimmed codes (printed) | | 0.95 | 0.91 | 0.96 | | model |
| A of the Mnq2 units, and the loop phase's equivalent A (printed) | | 0.32, 0.56 | 0.44, 0.45 | 0.32, 0.57 | | model |
| Loop phase's share of the enhancement (printed) | | 64% | 50% | 64% | | model |
| sigma(1/Q) at codes 1000, 1000: ten transistor samples, model parts drawn from them (printed, not independent) | | 0.0180, 0.0177 | 0.0219, 0.0215 | 0.0147, 0.0143 | | model |

At tt, -20 C and 1.32 V the own rows give Q 7.16 to 8.69 and 1/Q steps of
0.029 to 0.030 over ten samples, and the decay one code above is at most
0.038. At ff, -20 C and 1.32 V, the condition with the least loss, they give
Q 7.42 to 8.97 over ten samples, and 1/Q at A code 0000 and the trimmed f0
code runs from 0.155 to 0.203 (mean less three standard deviations 0.137,
against at least 1/9.2 = 0.1087; 0.287 at fast_hot), so the bottom of the A
trim lies below every sample's code. Mnq1 has three units more than MnA2
for this: their loss lowers every code's Q by about one A step.

Most of this core's Q comes from loop phase rather than from the Mnq2
units. The model bench writes Q = Q0/(1 - A - A_phase), with Q0 = 2 pi f0
CA/gm1 near 1, A the Mnq2 units' ratio and A_phase the equivalent that the
phase of the np and Mpc mirrors (wide PMOS gates at L = 0.5 um) adds, net
of the node losses. The phase supplies 50 to 64% of the enhancement, and it
moves with the corner, which is why Q at code 1000 before trim runs from 5.7
to 11.9.

The model is the extracted core linearised at 40 MHz. It reads the
conductance and capacitance between the core's signal nodes at f0 codes
0000, 1000 and 1111 with A code 0000, interpolates them in the bias
current, and adds each A code's step from the qset bench at f0 code 1000.
No peak or Q of the filter enters it, but at f0 codes 0000, 1000 and 1111
the model's row compares the filter with figures read at that code. The
trimmed f0 codes, 0111 at typ and slow_cold and 1001 at fast_hot, were read
by no bench, and the model holds there within 0.25% in f0 and 0.0017 in 1/Q
over A codes 1001 to 1111, and within 0.27% and 0.0016 with iref 10% low.
The model's Monte Carlo draws a Gaussian fitted to the ten
samples' deviations, so its sigma(1/Q) repeats theirs by construction and
checks nothing.

Rows not met and parts not built are listed in `signoff/pending`, which CI
prints. The output noise misses its row by a factor of about 4.5. The
dynamic range budget (`doc/dynamic_range.rst`) shows why this single-ended
core cannot reach 200 nA within the power row, after three recorded design
attempts on the schematic (best 628 nA, in an attempt that misses the THD
row). The crossings of the specification's ranges (`make crossings`) ran on
the extracted core before the bias block was rebuilt and before the A
trim's units were switched at their sources, and are recorded in
`doc/records.rst`. Every trim search and THD figure met its limits there.
The startup bench at mid-scale codes did not settle at ff, -20 C, 1.32 V,
cap bcs, where those codes oscillate, and that case stands in the pending
list. `make crossings` has not been run on the current design, but its
trim bench alone ran at the six crossings, with Q 7.48 to 9.01, A steps of
0.028 to 0.031 and 1/Q at A code 0000 of 0.179 to 0.559 (`doc/records.rst`,
section 16). The
datasheet (`doc/datasheet.rst`) gathers the figures, the operating points,
the noise by device, the crossings, the model's trim yield, the layout and
the plots.

## 3 busq_fd, the fully differential variant

busq_fd builds each signal node of the same two-integrator loop as a pair,
and its signal is i_out = i(outp) - i(outn). Every sign inversion is a
crossing of wires, so the two inverting PMOS mirrors of busq and their phase
lag disappear, and HD2 cancels between the halves. The Mnq2 units have their
gate on one side and their drain on the other, so A enhances the
differential mode and degenerates the common mode. Integrator B is made
lossless by a crossed copy of MnB (MnBx), which leaves node B a common-mode
conductance of 2 gmB. CA = CB = 1.36 pF (cap_cmim), over twice each
node's gates and estimated wiring. MnA2 and MnB2, the loop's copies, are
0.15/1 um fingers at 0.95 uA for their phase. Mnq1, the A trim units, MnB,
MnBx and the taps are 0.15/2 um fingers at about 0.6 uA, so one A unit moves
1/Q by 0.009. The fixed Mnq2 units are 0.15/1 um: at equal VGS their current
ratio to the 2 um units rises with temperature and toward the fast corner as
the drains' loss does, so the A code that Q = 8 needs stays within 0110 to
1001 over every corner, crossing and mismatch sample. busq_bias and
busq_input are reused, one input stage a side. busq_fd is simulated on the
schematic, with junction areas and estimated wire loads, and is not drawn
yet.

```
  iref --> busq_bias --vbp (trim_f[3:0])-------------------------+
               +--vbq--+                                         |
  inp --> busq_input --+--> busq_fd_intg_a -- nap/nan --> busq_fd_intg_b -- nbp/nbn
  inn --> busq_input --+        ^    |    ^                      |
                                |    |    +--- MnB2 copies, crossed, into nan/nap
                                |    +--> output taps --> outp, outn
                                +-- busq_fd_qset (Mnq1 at nap and nan, Mnq2 units crossed, trim_a[3:0])
```

The pins are those of busq with the signal pairs inp, inn and outp, outn in
place of in and out. The A trim is A = (34 r + code)/64 with r near 1.76,
one 2 um unit a step, and the f0 trim is busq's. The table below gives the figures of the sign-off
run `signoff run signoff/busq_fd.toml` of 2026-12-24, all from the
schematic. Each input is driven from its own Norton source of 20 kOhm and
0.5 pF in antiphase, and each output is loaded by a busq_input. The column
"ss, 85 C" is ss at 85 C and 1.08 V with cap wcs.

| Figure | Limit | typ | slow_cold | fast_hot | ss, 85 C | Run |
|--------|-------|-----|-----------|----------|----------|-----|
| Rejection at mid-scale codes | at least 18 dB | 18.8 dB | | | | select |
| Rejection after trim | at least 18 dB | 20.8 dB | 21.0 dB | 21.0 dB | | trim |
| f0 after trim | 38.8 to 41.2 MHz | 39.66 | 40.50 | 39.86 | 40.22 | trim |
| Q after trim, ten samples | 6.8 to 9.2 | 7.74 to 8.27 | 7.79 to 8.35 | 7.76 to 8.28 | 7.75 to 8.28 | trim |
| Decay one A code above, ten samples, worst | at most 0.5 | 0.018 over the corners | | | | trim |
| Codes f, A chosen | | 0110, 0101 | 1001, 0110 | 0101, 1000 | 1010, 0110 | trim |
| f0 and Q at codes 1000, 1000 before trim | printed | 42.66 MHz, 10.3 | 38.92 MHz, 9.0 | 44.59 MHz, 8.2 | | trim |
| Q at the reset code 0000 (own row) | 1 to 100 | 5.73 | 5.10 | 5.15 | | codes |
| THD at 10 uA peak of i_out | at most -35 dBc | -67.2 dBc | -68.5 dBc | -66.1 dBc | | thd |
| Power at 1.2 V | at most 1.5 mW | 1.11 mW | | | | power |
| Output noise, 1 to 200 MHz | at most 200 nA | | | | 127 nA | noise |
| Dynamic range (stretch) | at least 40 dB | 49.3 dB | | | | dr |
| Start-up at A codes 0000 and 1111 | at most 2000 ns | 497 ns | 470 ns | 291 ns | | startup |
| Common-mode impulse decay (own row) | at most 0.5 | 1.8e-7 | 2.1e-7 | 2.4e-7 | | cm |
| Largest f0 step (own row) | at most 4% | 4.06%, open | | | | codes |
| f0 after trim, iref 10% low and high (own rows) | 38.8 to 41.2 MHz | 40.27, 40.24 | 39.60, 39.45 | 40.54, 40.48 | 39.39 to 40.70 (ten samples), 39.41 | trim_iref_low, trim_iref_high |
| Q after trim, iref 10% low, ten samples (own row) | 6.8 to 9.2 | | | | 7.76 to 8.28 | trim_iref_low |
| f0 with codes held from typ, 1.08 and 1.32 V, 27 C (own row) | within 3% of 40 MHz | -1.55% worst | | | | held |
| Q with codes held from typ, -20 and 85 C, 1.2 V (own rows) | 6.8 to 9.2 | 7.27, 7.56 | | | | held |
| Loss on nodes A and B at the trimmed codes (printed) | | 0.132, 0.125 gm1 | 0.106, 0.106 gm1 | 0.192, 0.174 gm1 | 0.159, 0.159 gm1 | loss |

The figures come from the sign-off run `signoff run signoff/busq_fd.toml`
of 2026-12-24 in CI's clean-clone run, all from the schematic. The output
noise is 127 nA against busq's 905 nA at the same condition. Grouped by
device role over both halves it is led by the node B sources Mpb (64 nA),
the node A sources Mpa (49 nA) and the tap returns Mpt (44 nA). The drains'
loss still spreads by 0.087 gm1 on node A and 0.068 gm1 on node B over the
corners against a budget of 0.03 (design failures, entries 27 to 29), but A
now follows it, so the trimmed A codes span only 0101 to 1000 at the corners
and 0110 to 1001 over the crossings (records, section 15). One A unit moves
1/Q by 0.0096 near Q = 8 at typ. The open rows are listed in
`signoff/pending`.

## 4 Pins

The top cell `busq` (`cells/busq.spice`) has the pins below. Codes are binary,
bit 3 first, and code 1000 is the design centre at the typical corner.

| Pin         | Direction | Description |
|-------------|-----------|-------------|
| vdd         | supply    | 1.08 to 1.32 V |
| vss         | ground    | |
| iref        | input     | 20 uA at 27 C within +-10%, proportional to absolute temperature, sunk from the pin by the host's reference, which sits about 0.35 V above vss at ss, 85 C and 1.08 V |
| in          | input     | signal current, low impedance, DC near one VGS |
| out         | output    | signal current, high impedance, DC within 1.9 uA of balance at the three corners and mid-scale codes (startup bench, extracted core), drives a busq_input |
| trim_a[3:0] | input     | A trim, static CMOS level, A = (1 + 3·code)/67; reset code 0000 is stable at every corner |
| trim_f[3:0] | input     | f0 trim, static CMOS level; each bit scales one side of the bias chain, trim_f0 by 63/59, trim_f1 by 57/50, trim_f2 by 26/20 and trim_f3 by 44/26, so the steps are near equal over 2.68 times |

## 5 Changes from the published design

The published circuit runs at 3 V with a 1.2 um process. busq keeps its
topology and changes the items below.

- Long-channel current sources replace the wide-swing cascode mirrors, because
  1.2 V leaves no headroom for them. Only the drains of the Mnq2, MnB2, Mn5 and
  MnB3 copies sit under NMOS cascodes, biased from a replica of MnB, so that
  their currents follow neither the supply nor the corner. Mnq1 takes most of
  its DC from a PMOS source (Mpa), so the feedback mirror into node A carries
  only 26 uA at typ and keeps its headroom at ss, 85 C and 1.08 V.
- cap_cmim replaces the double-poly capacitors. At 40 MHz most of each node's
  capacitance is gate capacitance and wiring, so the drawn capacitors are
  small and unequal (CA 48 fF, C3 0.58 pF). Node B integrates on its gates
  and its wiring alone, without a drawn CB.
- Switched binary copies of Mnq2 form the 4-bit A trim, and a 4-bit bias trim
  sets f0. Both are static pins. They replace bulk-source Q tuning, which NMOS
  on a shared p-substrate cannot offer. Each trim bit opens its units'
  sources, so their drains, and the load on the Mnq2 summing node npl, stay
  the same at every code.
- The reference is PTAT, which holds the loop gm over temperature.

The design failures met on the way, with cause and fix, are in
`doc/failures.rst`, and the THD and noise budget with its three design
attempts in `doc/dynamic_range.rst`. The review findings against the plan and the run that
covers each are in `doc/design_review.rst`, and the runs recorded outside CI
are in `doc/records.rst`.

## 6 Layout

The core is drawn by one gdstk script, `tools/layout_core.py` (`make
layout`), from the kit's PCells, made one at a time by KLayout. Each device
is a row of fingers. Metal2 runs only vertically from a column or a gate
strap to a Metal3 track, Metal3 only horizontally, and Metal4 spines join the
tracks of a net between the NMOS rows on the left and the PMOS rows on the
right. Mnq1 and every Mnq2 unit form one common-centroid array of 9 x 13
units with a ring of dummies, so every A code keeps its centroid. Mnq1's
three units beyond MnA2's 64 sit beside the centre, opposite bit 0's. The array
sits under the spines, which halves its tracks. A trim bit's source net
floats while the bit is off, so it runs between rails and trim lines, away
from npl and node A, and each bit's return fingers sit beside their switch,
so the return net that joins npl with the bit stays short. The
mirror pairs that set Q (Mpc1:Mpc2 and Mpp1:Mpp2) are drawn ABBA ABBA, MnB2,
MnB and Mn5 sit side by side between dummies, the node C sink and its diode
and the three cascodes are interdigitated, and Mpa's row sits between the
halves of the output tap rows. Every row ends in dummies and carries
substrate or well ties at least every 26 um. CA and C3 sit over the spines.

![busq_core layout](doc/figures/busq_core_layout.png)

The figure is made by `make layout-png` from the GDS of the current
`make layout`. The table below gives the drawn core's figures from
`signoff run signoff/busq_core.toml` and `make extracted`.

| Figure | Value |
|--------|-------|
| Area (LVS figure busq_core.area_um2) | 65,802 um^2 (314.1 x 209.2 um) |
| Drawn MIM capacitance | 0.63 pF (CA 48 fF, C3 0.58 pF) |
| Node totals of nodes A, B and C at typ (model bench) | 2.07, 0.85 and 1.01 pF |
| Extracted wiring on nodes A, B and C | 421 fF, 136 fF, 135 fF |
| DRC (KLayout, kit deck), LVS (netgen) | zero errors, match |
| LU.b and wide-metal spacing (`make layout-rules`) | pass, N+ at most 15.8 um from a tie |

The node totals hold gates, junctions, wiring and the drawn capacitors. The
capacitance ratio 3Q/(Q^2 + 2) of "A CMOS Current-Mode Band-Pass Filter with
Small Chip Area" (Section 3.3) compares equal capacitors in a loop with
Q0 = 1 whose Q comes from A alone. It does not apply to this core, whose
node totals are unequal and whose Q comes mostly from the mirrors' phase,
so no conventional-design figure is given.

Magic writes each drawn finger as a device, which makes the core about seven
times slower to simulate. `tools/merge_extracted.py` therefore writes the
netlist that every bench simulates: each schematic device once, at its drawn
size, under its schematic instance path, with every capacitor that Magic
extracts. It refuses to write when the drawn widths of a device differ from
the schematic's by more than 1%, and the sign-off matches it against the
schematic (`extracted` in `signoff/busq_core.toml`).

## 7 Use

Two commands set up a fresh machine and run everything:

    bash .ci/run      # installs what is missing, runs the tests and the sign-off (make check)
    make sim          # the main job: the filter at typ, printing f0, Q and rejection

`.ci/run` needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice and the
`signoff` command, and installs numpy, scipy, pytest, gdstk and klayout from PyPI. A
CI run on a clean clone, with an empty HOME, runs the sign-off of busq_core,
busq and busq_fd one after another. Two clean-clone runs of 2026-12-25 on
8 cores took 2307 s of wall time and 265 minutes of user CPU time (commit
e3bc2e7, a trim sweep of the crossings on the machine for 5 minutes), and
2717 s and 315 minutes (commit 8c73013, the same benches).
busq's sign-off alone took 122 minutes of user time, ten trim searches
of it at tt, -20 C, 1.32 V, and its rows at ff, -20 C, 1.32 V have added ten
more since. A clean-clone run of commit 6077053, with those rows, took 3881 s
and 458 minutes on the same machine, where busq_fd's trim searches ran up to
5 minutes of wall time each and six of them passed their time-out of 5
minutes; busq_fd's search benches now have time-outs of 10 minutes (15 for
the held bench). The clean-clone run of commit e60a378, with those
time-outs, passed in 3589 s of wall time and 433 minutes of user time.
That is over the budget of 150 minutes of user time that a two-core machine
allows, so the budget stands open in `signoff/pending`. The trim search's CPU
time per run is in the recorded runs, section 14.

Other targets: `make layout` (the core's GDS in `build/gds/`), `make
extracted` (Magic's extraction and the merged netlist that the benches
simulate, in `build/extracted/`), `make layout-png` (the layout picture in
`doc/figures/`), `make test` (pytest only), `make gmid` (remakes the gm/ID
tables in `gmid/`), `make trim-ends` and `make tap-sweep`
(records outside CI), and `make crossings` (the benches at the corner
crossings, also with iref 10% low and high, outside CI, into
`build/crossings/crossings.rst`, with the startup bench at the reset and
the trimmed codes; then busq_fd's benches of `sweeps/crossings_fd.toml`
with its loss bench at the same crossings into
`build/crossings_fd/crossings.rst`, with the startup bench at the reset
code, the trimmed codes and A code 1111 at the trimmed f0 code). `make held-trim` trims at typ, and a fast part at 27 C,
and holds the codes over supply and temperature (the held mode of the trim
search, `python3 -m busq.trim held`), `make source-coupling` compares the
DC-coupled Norton source with an AC-coupled one, and `make trimmed-startup`
runs the startup bench at the trimmed codes of the three corners, all
outside CI into `build/records/`. `make model-corners` runs the model bench
at the three corners and writes each corner's loop parameters to
`build/model/`, and `make model-mc` then runs the model's trim search over
10,000 parts a corner into `build/model/mc.txt`. `make plots` runs the benches behind the
datasheet figures one after another into `build/plots/` and draws them into
`doc/figures/`, with their captions, runs and corners in
`doc/figures/captions.txt`. It runs outside CI and needs matplotlib, which
`.ci/run` does not install. The THD points other than 10 uA come from the
thd bench with another output peak (`python3 -m busq.trim thd --peak AMPS`),
run as the `thd_peak_*` benches of `sweeps/records.toml`. `make layout-rules` measures the kit's
rules LU.b, M1.e to M5.f and TM2.bR on `build/gds/busq_core.gds` and
fails on any violation or on a GDS it cannot read.

The headroom bench prints the saturation margin of every MOS device in the IP
at fixed trim codes (1111 and 1111 unless `--code-f` and `--code-a` are given)
and the least margin over the devices that must saturate. Devices drawn at
0.13 um are switches or trim pin inverters and are listed but not judged, as
are devices carrying under 10 nA. The table goes to the run's `command.log`:

    signoff sim signoff/busq.toml headroom --corner slow_cold --at temp=85

The loss bench of busq_fd (`python3 -m busq.loss --filter fd`) takes the trim
search's codes and lists every conductance on nodes A and B other than the
loop's own gm (Mnq1 and the Mnq2 units on node A, MnB and MnBx on node B), in
units of gm1, the sum of gm of node A's Mnq1 units. Each device with its drain
on the node counts its gds. A device whose other end is no supply counts as
a stack with the devices below it, whose output conductance comes from the
small-signal values of the operating point, so a switch over its trim units
or a cascode over its copy is found from the netlist. The table, grouped by
role, goes to the run's `command.log`, and the figures `loss_a_gm1`,
`loss_b_gm1` and one figure a role are printed:

    signoff sim signoff/busq_fd.toml loss --corner typ --samples 0

## 8 Sign-off

The project needs the machine's `signoff` command, which holds every figure
to the specification's limits (`signoff/busq.limits.toml`, a copy of the
locked file) and to the project's own rows in `signoff/busq.toml`.
`signoff/busq_core.toml` holds the drawn core's KLayout DRC, netgen LVS,
capacitance extraction and one row of the core alone (its peak frequency at
A code 0011 with bench bias, `benches/core.sp`), and its planted layout fault
(`tests/faults/layout_trim_a2_gate.patch`), which LVS refuses. Only a last
line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`,
the verdict is `SIGNOFF OPEN`.

`signoff/busq_fd.toml` holds the first cut of busq_fd on its own copy of
the locked limits (`signoff/busq_fd.limits.toml`). Its benches are the same
code as busq's with the differential option (`--filter fd` of the trim
search and the headroom bench, `--diff` of the deck figures), and its own
rows add the common-mode impulse, the start-up state at A codes 0000 and
1111, the held trim over the supply, f0 and Q after trim with iref 10% low
at ss, 85 C, 1.08 V over ten samples, and the drain loss on nodes A and B
(printed only).

Three planted faults are patches in `tests/faults/`, each applied to a copy:
the 24 units of trim_a[3] switched by the complement of the bit (fails
function_typ and a_monotonic), C3 drawn at half its area, which moves the
model's C3 and fails function_typ, and the layout fault above.

## 9 Files

| Path | Content |
|------|---------|
| cells/ | the blocks of busq and of its fully differential variant busq_fd (`busq_fd*.spice`); `busq_qset.spice` and `busq_fd_qset.spice` are generated by `tools/qset_netlist.py` |
| benches/ | ngspice decks and the bench fixtures (`fixture.inc` for busq, `fixture_fd.inc` for busq_fd, both on `fixture_common.inc`) |
| busq/ | measurements (`measure.py`), deck figures (`post.py`), the trim search (`trim.py`), the headroom bench (`headroom.py`), busq_fd's loss bench (`loss.py`), the model (`model.py`) and the model bench (`model_bench.py`) |
| tools/ | gm/ID sweep, qset netlist writer, tap sweep, crossings sweep, core layout (`layout_core.py`), merged extraction (`merge_extracted.py`), layout picture (`layout_png.py`), layout rules (LU.b and wide-metal spacing, `layout_rules.py`), datasheet figures (`plots.py`) |
| gmid/ | gm/ID tables, generated by `tools/gmid.py` |
| signoff/ | sign-off configurations (`busq.toml` for the filter, `busq_core.toml` for the drawn core, `busq_fd.toml` for the first cut of busq_fd), locked limits and the pending list |
| sweeps/ | record benches and the crossings of busq (`crossings.toml`) and busq_fd (`crossings_fd.toml`), run outside CI |
| tests/ | pytest tests; `tests/cases/` holds inputs the project wrote |
| doc/ | datasheet, design failures, dynamic range budget, review findings, records |
| doc/figures/ | generated figures: `busq_core_layout.png` by `tools/layout_png.py`, the other PNGs and `captions.txt` by `tools/plots.py` |

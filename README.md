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

The table below gives the figures of the last full sign-off run
(`signoff run signoff/busq.toml`, 2026-12-24). The core is simulated from its
extraction (the merged netlist of section 5, with every capacitor that Magic
extracts), and the bias block, the input stage and the testbench load from
their schematics with junction areas and estimated wire loads. The sign-off
labels such a run "schematic", because part of it is. The model's row
compares the model's peak with the transistors' (section 8 of
`doc/datasheet.rst` describes the model). The rows marked "ten samples" give the range over ten fixed-seed
mismatch samples. The others are nominal. The column "ss, 85 C" is the noise
row's condition (ss, 85 C, 1.08 V, cap wcs). The last column names the bench
that printed the figure.

| Figure | Limit | typ | slow_cold | fast_hot | ss, 85 C | Run |
|--------|-------|-----|-----------|----------|----------|-----|
| Rejection at mid-scale codes | at least 18 dB | 25.0 dB | | | | select |
| Rejection after trim | at least 18 dB | 21.2 dB | 21.3 dB | 22.2 dB | | trim |
| f0 after trim | 38.8 to 41.2 MHz | 40.40 | 39.58 | 40.43 | 39.52 | trim |
| Q after trim, ten samples | 6.8 to 9.2 | 7.29 to 8.50 | 7.06 to 8.73 | 7.08 to 9.18 | 7.27 to 8.77 | trim |
| Ringing after 400 ns | at most 1% | 0.16% | 0.19% | 0.38% | | trim |
| Decay at the chosen A code, ten samples | at most 0.5 | 0.013 | 0.015 | 0.018 | | trim |
| Decay one A code above, ten samples | at most 0.5 | 0.034 | 0.048 | 0.051 | 0.046 | trim |
| Codes f, A chosen | | 0111, 0101 | 1000, 1000 | 1000, 0101 | 1101, 1100 | trim |
| f0 at code 1000, untrimmed | printed | 41.10 MHz | 39.58 MHz | 39.71 MHz | | trim |
| Q at code 1000, untrimmed | printed | 18.3 | 7.9 | 28.7 | | trim |
| THD at 10 uA peak output | at most -35 dBc | -40.0 dBc | -38.3 dBc | -45.9 dBc | | thd |
| Start-up, output within 1 uA | at most 2000 ns | 951 ns | 521 ns | 1192 ns | | startup |
| Power at 1.2 V | at most 1.5 mW | 1.03 mW | | | | power |
| Output noise, 1 to 200 MHz | at most 200 nA | | | | 968 nA, open | noise |
| Dynamic range (stretch) | at least 40 dB | 24.5 dB | | | | dr |
| Q at the reset code 0000 (own row) | 1 to 100 | 2.96 | 2.41 | 3.23 | | codes |
| Q rises with the A code (own row) | 1 | 1 | | | | codes |
| f0 rises with the f0 code (own row) | 1 | 1 | | | | codes |
| Largest f0 step (own row) | at most 4% | 3.92% | | | | codes |
| f0 after trim, iref 10% low and high (own rows) | 38.8 to 41.2 MHz | 40.00, 40.03 | 40.58, 40.00 | 40.10, 39.94 | 39.69, 39.99 | trim_iref_low, trim_iref_high |
| Least saturation margin at codes 1111, 1111 (printed) | | | | | -101 mV (Mpcr, cascode bias) | headroom |
| Core alone, peak at A code 0011 (own row, busq_core.toml) | 30 to 50 MHz | 41.0 MHz | | | | core |
| Model peak against transistors | at most 3% | 0.08% | 0.08% | 0.00% | | model |

Rows not met and parts not built are listed in `signoff/pending`, which CI
prints. The output noise misses its row by a factor of about 4.8. The
dynamic range budget (`doc/dynamic_range.rst`) shows why this single-ended
core cannot reach 200 nA within the power row, after three recorded design
attempts on the schematic (best 628 nA, in an attempt that misses the THD
row). The crossings of the specification's ranges (`make crossings`) ran on
the extracted core and are recorded in `doc/records.rst`. Every trim search
and THD figure meets its limits there. The startup bench at mid-scale codes
does not settle at ff, -20 C, 1.32 V, cap bcs, where those codes oscillate,
and that case stands in the pending list. The datasheet (`doc/datasheet.rst`) gathers the figures,
the operating points, the noise by device, the crossings, the model's trim
yield, the layout and the plots.

## 3 Pins

The top cell `busq` (`cells/busq.spice`) has the pins below. Codes are binary,
bit 3 first, and code 1000 is the design centre at the typical corner.

| Pin         | Direction | Description |
|-------------|-----------|-------------|
| vdd         | supply    | 1.08 to 1.32 V |
| vss         | ground    | |
| iref        | input     | 20 uA at 27 C within +-10%, proportional to absolute temperature, sunk from the pin by the host's reference, which sits about 0.35 V above vss at ss, 85 C and 1.08 V |
| in          | input     | signal current, low impedance, DC near one VGS |
| out         | output    | signal current, high impedance, DC within 1.8 uA of balance at the three corners and mid-scale codes (startup bench, extracted core), drives a busq_input |
| trim_a[3:0] | input     | A trim, static CMOS level, A = (1 + 3·code)/64; reset code 0000 is stable at every corner |
| trim_f[3:0] | input     | f0 trim, static CMOS level; trim_f[2:0] adds bias fingers to 12 fixed ones and trim_f3 multiplies the trimmed line by 47/28 |

## 4 Changes from the published design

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
  on a shared p-substrate cannot offer.
- The reference is PTAT, which holds the loop gm over temperature.

The design failures met on the way, with cause and fix, are in
`doc/failures.rst`, and the THD and noise budget with its three design
attempts in `doc/dynamic_range.rst`. The review findings against the plan and the run that
covers each are in `doc/design_review.rst`, and the runs recorded outside CI
are in `doc/records.rst`.

## 5 Layout

The core is drawn by one gdstk script, `tools/layout_core.py` (`make
layout`), from the kit's PCells, made one at a time by KLayout. Each device
is a row of fingers. Metal2 runs only vertically from a column or a gate
strap to a Metal3 track, Metal3 only horizontally, and Metal4 spines join the
tracks of a net between the NMOS rows on the left and the PMOS rows on the
right. Mnq1 and every Mnq2 unit form one common-centroid array of 9 x 13
units with a ring of dummies, so every A code keeps its centroid. The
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
| Area (LVS figure busq_core.area_um2) | 61,835 um^2 (296.7 x 208.1 um) |
| Drawn MIM capacitance | 0.63 pF (CA 48 fF, C3 0.58 pF) |
| Conventional design for the same f0 and Q | 1.73 pF (drawn / 0.364) |
| Extracted wiring on nodes A, B and C | 412 fF, 133 fF, 127 fF |
| DRC (KLayout, kit deck), LVS (netgen) | zero errors, match |
| LU.b and wide-metal spacing (`make layout-rules`) | pass, N+ at most 16.0 um from a tie |

The conventional figure applies the capacitance ratio 3Q/(Q^2 + 2), 36.4% at
Q = 8, of "A CMOS Current-Mode Band-Pass Filter with Small Chip Area"
(Section 3.3) to the drawn capacitance. Most of each node's capacitance is
gate capacitance, which the ratio does not cover.

Magic writes each drawn finger as a device, which makes the core about seven
times slower to simulate. `tools/merge_extracted.py` therefore writes the
netlist that every bench simulates: each schematic device once, at its drawn
size, under its schematic instance path, with every capacitor that Magic
extracts. It refuses to write when the drawn widths of a device differ from
the schematic's by more than 1%, and the sign-off matches it against the
schematic (`extracted` in `signoff/busq_core.toml`).

## 6 Use

Two commands set up a fresh machine and run everything:

    bash .ci/run      # installs what is missing, runs the tests and the sign-off (make check)
    make sim          # the main job: the filter at typ, printing f0, Q and rejection

`.ci/run` needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice and the
`signoff` command, and installs numpy, scipy, pytest, gdstk and klayout from PyPI. A
CI run on a clean clone, with an empty HOME, takes about ten minutes on 8
cores (623 s measured for `make check` on 2026-12-24, with the drawn core and
the model bench).

Other targets: `make layout` (the core's GDS in `build/gds/`), `make
extracted` (Magic's extraction and the merged netlist that the benches
simulate, in `build/extracted/`), `make layout-png` (the layout picture in
`doc/figures/`), `make test` (pytest only), `make gmid` (remakes the gm/ID
tables in `gmid/`), `make trim-ends` and `make tap-sweep`
(records outside CI), and `make crossings` (the benches at the corner
crossings, also with iref 10% low and high, outside CI, into
`build/crossings/crossings.rst`). `make model-corners` runs the model bench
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

## 7 Sign-off

The project needs the machine's `signoff` command, which holds every figure
to the specification's limits (`signoff/busq.limits.toml`, a copy of the
locked file) and to the project's own rows in `signoff/busq.toml`.
`signoff/busq_core.toml` holds the drawn core's KLayout DRC, netgen LVS,
capacitance extraction and one row of the core alone (its peak frequency at
A code 0011 with bench bias, `benches/core.sp`), and its planted layout fault
(`tests/faults/layout_trim_a2_gate.patch`), which LVS refuses. Only a last
line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`,
the verdict is `SIGNOFF OPEN`.

Three planted faults are patches in `tests/faults/`, each applied to a copy:
the 24 units of trim_a[3] switched by the complement of the bit (fails
function_typ and a_monotonic), C3 drawn at half its area, which moves the
model's C3 and fails function_typ, and the layout fault above.

## 8 Files

| Path | Content |
|------|---------|
| cells/ | the blocks of busq and of its fully differential variant busq_fd (`busq_fd*.spice`); `busq_qset.spice` and `busq_fd_qset.spice` are generated by `tools/qset_netlist.py` |
| benches/ | ngspice decks and the bench fixtures (`fixture.inc` for busq, `fixture_fd.inc` for busq_fd, both on `fixture_common.inc`) |
| busq/ | measurements (`measure.py`), deck figures (`post.py`), the trim search (`trim.py`), the headroom bench (`headroom.py`), the model (`model.py`) and the model bench (`model_bench.py`) |
| tools/ | gm/ID sweep, qset netlist writer, tap sweep, crossings sweep, core layout (`layout_core.py`), merged extraction (`merge_extracted.py`), layout picture (`layout_png.py`), layout rules (LU.b and wide-metal spacing, `layout_rules.py`), datasheet figures (`plots.py`) |
| gmid/ | gm/ID tables, generated by `tools/gmid.py` |
| signoff/ | sign-off configurations (`busq.toml` for the filter, `busq_core.toml` for the drawn core, `busq_fd.toml` for the first cut of busq_fd), locked limits and the pending list |
| sweeps/ | record benches run outside CI |
| tests/ | pytest tests; `tests/cases/` holds inputs the project wrote |
| doc/ | datasheet, design failures, dynamic range budget, review findings, records |
| doc/figures/ | generated figures: `busq_core_layout.png` by `tools/layout_png.py`, the other PNGs and `captions.txt` by `tools/plots.py` |

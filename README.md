# jalon-energy

jalon-energy is a three-channel current-mode energy estimator for the IHP SG13G2 process, built
from its 3.3 V sg13_hv devices. It sits behind the filter bank of an acoustic and vibration
monitor chip. Each of the three band-limited coefficient voltages is full-wave rectified as a
current, the three currents are summed, and one output voltage gives

    vout = vcm + G · (|v_a| + |v_b| + |v_c|),    v_k = v(in_k) − v(vcm),    G ≈ 1 V/V

A detector outside the unit compares vout with an adaptive threshold to flag impulsive events.
The circuit is the calculation unit of *Design of a calculation unit used in the detection of
firearm shots* (Instituto Tecnológico de Costa Rica, 2011, chapter 5), carried from 0.5 µm to
SG13G2.

```
 in_a ─┬─► CHOP ─► GM ─► CHOP ══ outa, outb ══► REC ══ s_a ══► SUM ─┐
       └──────────► CMP ─── q_a ──────────────► (steers)           │
 in_b ─── channel b (same) ═══════════════════════ s_b ══► SUM ────┼── isum ──► IV: two-stage OTA, Rf ∥ Cf ──► vout
 in_c ─── channel c (same) ═══════════════════════ s_c ══► SUM ────┘
 vcm  ─── reference of every GM, CMP and of IV (MIM decoupled inside)
 clk, clkb ─── complementary 4.096 kHz chop phases of every channel
 iref ─── BIAS ─── eleven 20 nA sinks
```

Each channel's transconductor (GM) is chopped. Four transmission gates swap its gates between
the input and vcm on every clock phase, and four switches on its outputs swap them back, so the
signal passes unchanged while the transconductor's offset and the difference of its two
standing output currents alternate at 4.096 kHz and average out. This holds for every input,
DC and quiet ones included. The comparator (CMP) is not chopped, because its offset costs only
(Vos/A)²/2 of asymmetry. It senses the pins directly and steers the pass-switch rectifier (REC),
which delivers the rectified current to its own summing mirror (SUM). The unit has 527 MOS
instances, every ratio a count of identical units, and no series chain deeper than four units.

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | −40 to 85 °C |
| in_a, in_b, in_c | input | 1.5 V ± 150 mV | from the filter bank through 50 kΩ |
| vcm | input | 1.5 V | the filter bank's common mode, decoupled inside by a 40 µm MIM |
| iref | input | 100 nA into the pin | from vdd |
| clk, clkb | input | 0 / vdd | complementary chop phases, 4.096 kHz, 50 % duty |
| vout | output | vcm to vcm + 0.5 V | loaded by the detector (1 pF in every bench) |

The chopped standing error shows on vout as a square ripple at the chop rate whose size is set by
each part's mismatch (zero at nominal). Cf is not enlarged to filter it, so that the half-cycle
means are not smoothed. Figures taken at DC are averaged over whole chop periods.

## Results

The figures below come from one `.ci/run` on a clean clone with an empty HOME, at commit 764fe0e.
It ran `signoff run` on both configurations with ngspice 45 and the kit's sg13_hv models: the
whole unit on its schematic, the comparator's rows on the channel alone with its bias bank, one
summing input and the chop clocks (schematic), and the drawn channel alone extracted. The corners
are tt (3.3 V, 27 °C), slow_cold (ss, 3.0 V, −40 °C, resistors and capacitors wcs) and fast_hot
(ff, 3.6 V, 85 °C, bcs). The job exited 0, both configurations ended SIGNOFF PASS, every planted
fault was caught, every run finished, and every operating point converged by gmin stepping,
with no "stepping failed" line in any log. It took 27 min of wall time and 187 CPU minutes on this machine's 8
cores (user and system time of the whole job), within the aim of 240 CPU minutes, so on a 2-core
machine it would take about 94 minutes, inside CI's 120. The tables `doc/results/ci_*.rst` (`make records`) and the
datasheet `doc/datasheet.rst` (`make datasheet`) are generated from this run. SIGNOFF OPEN would
not be a sign-off: only SIGNOFF PASS is.

| Row (bench) | Limit | tt | slow_cold | fast_hot | Netlist, run | Status |
|---|---|---|---|---|---|---|
| function_typical, function (tones) | ≤ 2 % | 0.130 % | 0.163 % | 0.014 % | schematic unit, CI run | met |
| power, larger of tones and quiet (tones) | ≤ 15 µW at tt | 12.47 µW (quiet) | 10.30 µW | 14.69 µW | schematic unit, CI run | met |
| transfer (transfer) | ≤ 3 % | 1.05 %, gain 1.041 V/V | 0.95 %, 1.093 V/V | 1.95 %, 0.966 V/V | schematic unit, CI run | met |
| asymmetry (asymmetry, channel a alone) | ≤ 1.5 % | 0.0030 % | 0.0100 % | 0.0002 % | schematic unit, CI run | met; asymmetry_typical (≤ 0.3 %) met |
| asymmetry_mismatch, 10 seeds at tt | ≤ 1.5 % each | 0.013 to 0.647 %, mean 0.221 % | | | schematic unit, CI run | met |
| comparator_delay (delay) | ≤ 5 µs | 1.12 µs | 0.99 µs | 1.23 µs | schematic channel alone, CI run | met |
| comparator_delay, drawn channel (channel.toml) | ≤ 5 µs | 2.99 µs | 2.66 µs | 3.27 µs | extracted channel alone, CI run | met, SIGNOFF PASS |
| comparator_offset_sigma, 30 seeds at tt (cmp_offset) | ≤ 2 mV | 1.54 mV (−2.76 to +3.94 mV) | | | schematic channel alone, CI run | met |
| unit_offset (dc_offset) | ≤ 1 mV | 0.00028 mV | 0.00048 mV | 0.00014 mV | schematic unit, CI run | met |
| output_stability (stability) | ≥ 45° | 63.0° | 71.2° | 57.0° | schematic, CI run | met |
| buffer_startup (startup) | ≤ 100 µs | 0.66 µs | 1.53 µs | 0.14 µs | schematic unit, CI run | met |
| model_agreement (model) | ≤ 1 % | 0.012 % | 0.004 % | 0.009 % | model against the schematic unit, CI run | met |
| model_dynamic_range (model, stretch) | ≥ 40 dB | 39.1 dB | 38.7 dB | 37.1 dB | model, CI run | printed, unmet (gates nothing) |

The planted faults were caught: `tests/faults/unequal_beta.patch` (a second unit in series with
one cross-coupled decision device) by comparator_delay, `tests/faults/miller_cap_on_x.patch` (the
IV converter's Miller capacitor on the first stage's output) by output_stability, and the layout
fault `tests/faults/cross_gate_on_drain_track.patch` by the channel's LVS.

In the asymmetry and start-up benches the quiet channels b and c sit 2 mV above the common mode.
Exactly at the common mode their comparators were kicked across at every chop edge, which
tripled the time points and made the earlier nominal asymmetry of 0.061 % at tt; off balance it
is 0.003 % (design notes, Quiet comparators at the chop edges). The transient tolerances are
reltol = 1e-4, abstol = 1e-14, chgtol = 1e-16 and trtol = 1. Two whole runs of the benches of
commit 5d969a4, one with the tighter reltol = 5e-5 and chgtol = 1e-17 and one with the present
tolerances (that commit's CI run), differ by less than a tenth of each figure's margin
(`doc/results/tolerances.rst`); that commit differs from this one only in the start of the
asymmetry bench. The runs that once stopped at comparator decisions (tones,
transfer and delay at slow_cold, asymmetry seed 10 and cmp_offset seed 14) ran to the end in this
run and again with the maximum time step at ×0.98 and ×1.02 and the stop time at +0.01 %
(`make robustness`, `doc/results/robustness.rst`, 20 of 20 runs). No figure moved by more than
2 parts in 10⁴ of its own value. The variants of the four cases whose decks are the same, byte for
byte, in the CI runs of commits 5d969a4 and 764fe0e were simulated once, from the former; the
asymmetry case was simulated from this run.

The cost of every bench, before the unit was made leaner, in the first CI run of the lean unit
and in this run, is in `doc/results/cost.rst`, and every run's cost in `doc/results/ci_cost.rst`.
The longer mismatch records and the corner crossings are in `doc/results/mismatch.rst`: the
30-seed dc_offset record was run on this design's circuits (pedestal sigma 3.9 mV, 25 of 30 seeds
outside the ±1 mV aim, unit offset within 0.0006 mV), the asymmetry and transfer records are of
the earlier design, and in the crossings every block works except the summing mirror's residue
at ff, 3.6 V, 85 °C with wcs passives (−52.9 pA against its own 40 pA bound).

## Using it

Two commands do all the set-up on a fresh machine with ngspice, KLayout, Magic, Netgen, the IHP
SG13G2 kit under `PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make sim` | the main job: installs the Python packages, draws the channel, then runs the three-tone bench of the whole unit at the typical corner, printing a line a minute while ngspice runs and the figures at the end (24 minutes at tt in the CI run, 1,413 CPU s, where it shared the machine with seven other runs) |
| `make test` | installs the Python packages and runs the tests of the measurement code |

Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=delay CORNER=slow_cold` | one bench at one corner |
| `make ci` | tables and layout, then `signoff run` on every configuration in `signoff/` (CI runs `.ci/run`, which calls `make test` and `make ci`) |
| `make tables` | the gm/ID and inverter delay tables in `build/tables/`, from which the sizes were taken |
| `make layout`, `make layout-png` | the channel's GDS in `build/layout/`, and its picture |
| `make records RUN=<run folder>` | the tables `doc/results/ci_*.rst` of every run of a whole `signoff run signoff/energy.toml`, stopped runs included, and its cost table |
| `make cost RUN=<run folder>` | the cost table alone, `doc/results/ci_cost.rst` |
| `make compare BEFORE=<run folder> RUN=<run folder>` | every figure of two whole runs against a tenth of its margin, `doc/results/tolerances.rst` |
| `make robustness RUN=<run folder>` | the runs that once stopped at comparator decisions, again with the maximum time step at ×0.98 and ×1.02 and the stop time at +0.01 %, `doc/results/robustness.rst` |
| `make datasheet RUN=<run folder>` | `doc/datasheet.rst` and its plots from the same run folder and the records |
| `make crossings` | each block's shortest bench at the corner crossings, `doc/results/crossings.rst` |
| `make mismatch-asymmetry`, `mismatch-transfer`, `mismatch-offset` | the mismatch runs too long for CI (30, 10 and 30 seeds), each with its table in `doc/results/` |
| `make pedestal-budget` | the quiet pedestal's mismatch sigma split by device group (30 seeds, operating points of the schematic at tt), `doc/results/pedestal_budget.rst` |

## Channel layout

The channel (chopper, transconductor, comparator and rectifier) is drawn by `layout/channel.py`, a
KLayout script that places the kit's PCells (nmosHV, pmosHV, rhigh, ntap1, ptap1) in rows. Every
net of a row has one straight Metal2 track in the channel above it, reached by Metal1 stubs, and
nets that span rows are joined by Metal3 trunks placed next to their pins. Series strings are
joined on Metal2 at the device, and the degeneration resistors form one horizontal rhigh bank
with a dummy line above and below. Matched groups are interdigitated or common-centroid with
dummies at both ends: the transconductor's pair (A B B A over its two source wells), its tails
(interleaved over two rows about the bias diode) and its output mirrors, the comparator's pair and
sinks (A B over B A), its decision quad (diodes outside, cross pair inside), and the chopper's
gates. Substrate rings enclose the transconductor and the comparator.

![Channel layout](doc/images/channel_layout.png)

| Figure | Value (`signoff run signoff/channel.toml` in the CI run above, extracted channel) |
|---|---|
| size | 268 × 247 µm (66,164 µm²; 61,720 µm² before the leaner units) |
| DRC (kit deck) | no violation |
| LVS | 159 devices and 11 ports match |
| wiring capacitance (`channel.wiring_fF`) | 1,471 fF (2,081 fF before) |
| comparator_delay at tt, slow_cold, fast_hot | 2.99, 2.66 and 3.27 µs (at most 5 µs, aim 3.3 µs; 4.09, 3.52 and 4.80 µs before) |
| layout fault `cross_gate_on_drain_track` | caught by LVS |

The drawn blocks carry no estimated wire loads, since the extraction gives their wiring. The
whole unit's benches still simulate the channel's schematic (pending row
channel_in_unit_extracted), and the comparator's delay on the schematic reads about 2.4 times
lower than extracted (1.12 against 2.99 µs at tt).

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (it is
not part of this repository). Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, each
row with its reason and best figure. The configurations are `signoff/energy.toml` (the whole
unit, kind models), which includes the specification's limits in `signoff/energy.limits.toml`,
and `signoff/channel.toml` (the drawn channel alone, kind analog), which includes
`signoff/channel.limits.toml`.

## Records

| Record | What it holds |
|---|---|
| `doc/datasheet.rst` | the datasheet, generated from the CI run above |
| `doc/results/ci_*.rst` | every run of the CI run, corners and mismatch samples (`make records`) |
| `doc/results/ci_cost.rst` | CPU seconds, time points and MOS instances of every run of the CI run (`make cost`) |
| `doc/results/cost.rst` | the cost of each bench before the unit was made leaner, in the lean unit's first CI run and in the CI run above |
| `doc/results/tolerances.rst` | every figure of two whole runs with the tighter and the present transient tolerances (`make compare`) |
| `doc/results/robustness.rst` | the former stop cases with the time step and the stop time moved |
| `doc/results/mismatch.rst` | the longer mismatch runs and the corner crossings, with the design each was made on |
| `doc/sizing/comparator.rst` | the comparator's sizing from gm/ID to W and L, and its offset budget |
| `doc/design_review.rst`, `doc/design_notes.rst` | review findings with their covering runs, and the design failures with their causes and fixes |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `energy_unit.spice` |
| `tb/` | the testbenches that `signoff` runs (`common.inc` for the whole unit, `channel.inc` for the channel alone), and `tb/blocks/` and `tb/model/` with block testbenches |
| `tables/` | the gm/ID and delay decks behind `make tables` |
| `layout/` | the channel's layout script and the script of its picture |
| `energy/` | Python: simulation runner for the tables, measurements, the post-processing of each bench, the model of the unit and its bench, and the generators of the result tables, the cost and robustness tables and the datasheet |
| `tests/` | pytest tests of the measurement code, the model and the generators; `tests/cases/` holds their inputs and the patched copies of the bench checks, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet (generated), design review, design notes, sizing records, and `doc/results/` with the tables generated from runs |

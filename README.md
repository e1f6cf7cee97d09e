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
which delivers the rectified current to its own summing mirror (SUM). Each rectifier takes its
flip input's standing current back out of its own output with two sinks that the chop clock
swaps, and each summing input's bias comes from the same diode as the pedestal source, so the
quiet output pedestal depends on no match between bias branches (doc/sizing/pedestal.rst). The
unit has 582 MOS instances on the schematic, every ratio a count of identical units, and no
series chain deeper than four units.

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | −40 to 85 °C |
| in_a, in_b, in_c | input | 1.5 V ± 150 mV | from the filter bank through 50 kΩ |
| vcm | input | 1.5 V | the filter bank's common mode, decoupled inside by a 40 µm MIM |
| iref | input | 100 nA into the pin | from vdd, and the benches add 100 MΩ across the source (datasheet, Operating conditions) |
| clk, clkb | input | 0 / vdd | complementary chop phases, 4.096 kHz, 50 % duty |
| vout | output | vcm to vcm + 0.5 V | loaded by the detector (1 pF in every bench) |

The chopped standing error shows on vout as a square ripple at the chop rate whose size is set by
each part's mismatch (zero at nominal). Each chop edge also leaves a short excursion on vout, at
nominal devices too (the ticks of the datasheet's tones plot). Cf is not enlarged to filter the
ripple, so that the half-cycle means are not smoothed. Figures taken at DC are averaged over whole
chop periods.

## Results

The figures below come from one `.ci/run` on a clean clone with an empty HOME, at commit de35d13.
It ran `signoff run` on both configurations with ngspice 45 and the kit's sg13_hv models. Every
bench of the whole unit simulated the drawn channel extracted by Magic (capacitance only) and the
schematic of the bias bank, summing mirror and IV converter. The comparator's rows ran on the
extracted channel alone with its bias bank, one summing input and the chop clocks, and
signoff/channel.toml judged the drawn channel alone (DRC, LVS, extraction and comparator_delay).
The corners are tt (3.3 V, 27 °C), slow_cold (ss, 3.0 V, −40 °C, resistors and capacitors wcs)
and fast_hot (ff, 3.6 V, 85 °C, bcs). The job exited 0, both configurations ended SIGNOFF PASS,
every planted fault was caught, every run finished, and every operating point converged by gmin
stepping. It took 45 min of wall time and 331 CPU minutes on this machine's 8 cores (user and
system time of the whole job), within CI's 120 minutes here but over the specification's 30-minute
aim and the plan's 240 CPU minutes, so a 2-core machine would take about 165 minutes (signoff/pending,
ci_cost). The tables `doc/results/ci_*.rst` (`make records`) and the datasheet
`doc/datasheet.rst` (`make datasheet`) are generated from this run. SIGNOFF OPEN would not be a
sign-off: only SIGNOFF PASS is.

| Row (bench) | Limit | tt | slow_cold | fast_hot | Netlist, run | Status |
|---|---|---|---|---|---|---|
| function_typical, function (tones) | ≤ 2 % | 0.013 % | 0.007 % | 0.042 % | extracted channel in the unit, CI run | met |
| power, larger of tones and quiet (tones) | ≤ 15 µW at tt | 12.58 µW (quiet) | 10.40 µW | 14.83 µW | extracted channel in the unit, CI run | met |
| transfer (transfer) | ≤ 3 % | 0.26 %, gain 1.037 V/V | 0.67 %, 1.089 V/V | 0.91 %, 0.962 V/V | extracted channel in the unit, CI run | met |
| asymmetry (asymmetry, channel a alone) | ≤ 1.5 % | 0.0002 % | 0.0077 % | 0.0093 % | extracted channel in the unit, CI run | met; asymmetry_typical (≤ 0.3 %) met |
| asymmetry_mismatch, 10 seeds at tt | ≤ 1.5 % each | 0.001 to 0.499 %, mean 0.178 % | | | extracted channel in the unit, CI run | met |
| comparator_delay (delay) | ≤ 5 µs | 3.02 µs | 2.69 µs | 3.30 µs | extracted channel alone with its bias bank, CI run (energy.toml and channel.toml alike) | met, SIGNOFF PASS in both |
| comparator_offset_sigma, 30 seeds at tt (cmp_offset) | ≤ 2 mV | 1.90 mV (−4.03 to +3.82 mV) | | | extracted channel alone with its bias bank, CI run | met |
| unit_offset (dc_offset) | ≤ 1 mV | 0.015 mV | 0.021 mV | 0.011 mV | extracted channel in the unit, CI run | met |
| output_stability (stability) | ≥ 45° | 63.7° | 71.9° | 57.9° | schematic of the summing mirror and IV converter, CI run | met |
| buffer_startup (startup) | ≤ 100 µs | 1.30 µs | 2.86 µs | 0.50 µs | extracted channel in the unit, CI run | met |
| model_agreement (model) | ≤ 1 % | 0.109 % | 0.004 % | 0.167 % | model from schematic block benches, against the extracted channel in the unit, CI run | met |
| model_dynamic_range (model, stretch) | ≥ 40 dB | 42.3 dB | 40.6 dB | 40.5 dB | model, CI run | met |

The planted faults were caught: `tests/faults/unequal_beta.patch` (a second unit in series with
one cross-coupled decision device, in the schematic and in the layout script alike, so that the
extracted channel carries it) by comparator_delay, `tests/faults/miller_cap_on_x.patch` (the IV
converter's Miller capacitor on the first stage's output) by output_stability, and the layout
fault `tests/faults/cross_gate_on_drain_track.patch` by the channel's LVS.

The quiet-input pedestal and the 10 mV point under mismatch are design aims that gate nothing.
On the extracted channel in the unit at tt (make mismatch-offset and make mismatch-transfer,
commit 7fc5dab, whose circuits and layout are those of this run) the pedestal spreads from
−4.02 to +3.87 mV (sigma 1.80 mV, 16 of 30 seeds outside ±1 mV) and the 10 mV point from −19.3
to +8.8 % (sigma 8.6 %, 9 of 10 seeds outside ±3 %), so both aims are missed. The previous
design gave a pedestal sigma of 3.1 to 3.9 mV. What is left is the 2:1 summing mirrors and the
IV OTA's own offset (`doc/results/pedestal_budget.rst`, `doc/results/mismatch.rst`). The nominal
pedestal is 0.055, −0.031 and 0.254 mV at tt, slow_cold and fast_hot (dc_offset, CI run).

The cost of every run is in `doc/results/ci_cost.rst`. The unit simulates 687 MOS instances with
the channel extracted, 105 of them the drawn channels' dummy devices. The time points are close
to those of the schematic unit (tones 120,043 at tt against 128,254, transfer 52,445 against
49,047, asymmetry 28,068 against 26,693 in the CI run of commit 764fe0e), but each point costs
1.5 to 1.7 times as much, so the tones runs take about 2,200 s each and the 13 asymmetry runs
about 530 s each.
CI is therefore over its aims of 30 minutes and 240 CPU minutes. The dummy devices are a fifth of
the instances, and the tones and asymmetry benches two thirds of the CPU time. The
first redraw let the chop clock's trunks cross the comparator, which nearly doubled the time
points. Grounding the coupling capacitors group by group found the cause, and the rectifier now
sits between the transconductor and the comparator (design notes, Clock trunks across the
comparator). The transient tolerances are reltol = 1e-4, abstol = 1e-14, chgtol = 1e-16 and
trtol = 1, as before. The robustness and tolerance comparisons (`doc/results/robustness.rst`,
`doc/results/tolerances.rst`) were made on the schematic unit of commits 5d969a4 and 764fe0e and
were not rerun with the extracted channel. The corner crossings of every block were rerun on the
present circuits, and every block works at every crossing (`doc/results/crossings.rst`).

## Using it

Two commands do all the set-up on a fresh machine with ngspice, KLayout, Magic, Netgen, the IHP
SG13G2 kit under `PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make sim` | the main job: installs the Python packages, draws the channel, then runs the three-tone bench of the whole unit at the typical corner, printing a line a minute while ngspice runs and the figures at the end (2,092 CPU s at tt in the CI run, where it shared the machine with other runs) |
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

The channel (chopper, transconductor, rectifier and comparator) is drawn by `layout/channel.py`, a
KLayout script that places the kit's PCells (nmosHV, pmosHV, rhigh, ntap1, ptap1) in rows. Every
net of a row has one straight Metal2 track in the channel above it, reached by Metal1 stubs, and
nets that span rows are joined by Metal3 trunks placed next to their pins. Series strings are
joined on Metal2 at the device, and the degeneration resistors form one horizontal rhigh bank
with a dummy line above and below. Matched groups are interdigitated or common-centroid with
dummies at both ends: the transconductor's pair (A B B A over its two source wells), its tails
(interleaved over two rows about the bias diode) and its output mirrors, the comparator's pair and
sinks (A B over B A), its decision quad (diodes outside, cross pair inside), the chopper's
gates, the rectifier's two standing sinks about their replica (a b r r b a) and its flip mirror
strings (in out out in). The rectifier sits between the transconductor and the comparator, so
the chop clock's trunks never cross the comparator. Substrate rings enclose the transconductor
and the comparator. The flip input F, which the asymmetry bench probes, carries the text xrec_f
on Metal2, its name in the extraction.

![Channel layout](doc/images/channel_layout.png)

| Figure | Value (`signoff run signoff/channel.toml` in the CI run above, extracted channel) |
|---|---|
| size | 268 × 258 µm (69,226 µm²; 66,164 µm² before the swapped sinks) |
| DRC (kit deck) | no violation |
| LVS | 138 devices after merging and 11 ports match |
| wiring capacitance (`channel.wiring_fF`) | 1,574 fF (1,471 fF before) |
| comparator_delay at tt, slow_cold, fast_hot | 3.02, 2.69 and 3.30 µs (at most 5 µs, aim 3.3 µs) |
| layout fault `cross_gate_on_drain_track` | caught by LVS |

The drawn blocks carry no estimated wire loads, since the extraction gives their wiring. Every
bench of the whole unit simulates the extracted channel.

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
| `doc/sizing/pedestal.rst`, `doc/results/pedestal_budget.rst` | the sizing of the rectifier's standing sinks and the summing mirror's bias, and the pedestal's mismatch budget by device group (`make pedestal-budget`) |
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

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
which delivers the rectified current to its own summing mirror (SUM).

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

The figures below come from one `.ci/run` on a clean clone with an empty HOME (commit 4fe4043,
the design as it stands; the commit after it changes only documents, the pending list's wording
and the datasheet generator). Every figure equals that of the earlier CI run of commit a2240f2,
whose circuits and benches are the same. It ran `signoff run` on both configurations with ngspice 45 and the
kit's sg13_hv models: the whole unit on its schematic at a 4.096 kHz chop clock, and the drawn
channel alone extracted. The corners are tt (3.3 V, 27 °C), slow_cold (ss, 3.0 V, −40 °C,
resistors and capacitors wcs) and fast_hot (ff, 3.6 V, 85 °C, bcs). `signoff/channel.toml` ended
SIGNOFF PASS. `signoff/energy.toml` ended SIGNOFF OPEN, because ngspice stopped five of its runs
with "Timestep too small", each at a comparator decision: tones, transfer and delay at
slow_cold, asymmetry seed 10 and cmp_offset seed 14. Those rows are in `signoff/pending` as
unmet, with their best figures (design notes, Timestep too small at comparator decisions).
CI passed in 102 min of wall time on this machine (46 min for commit a2240f2 on an earlier one). SIGNOFF OPEN is not a sign-off: only SIGNOFF PASS is. Every
run's figures, and the stop of each run that gave none, are in `doc/results/ci_*.rst`
(`make records RUN=<run folder>`), and the datasheet `doc/datasheet.rst` is generated from the
same run (`make datasheet RUN=<run folder>`).

| Row (bench) | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical, function (tones) | ≤ 2 % | 0.027 % | stopped at 2.500 ms | 0.0019 % | schematic | function_typical met; function pending |
| power, larger of tones and quiet (tones) | ≤ 15 µW at tt | 9.65 µW (quiet 9.49) | stopped | 11.3 µW (quiet 11.0) | schematic | met |
| transfer (transfer) | ≤ 3 % | 1.13 %, gain 1.034 V/V | stopped at 1.144 ms | 2.08 %, gain 0.956 V/V | schematic | pending |
| asymmetry (asymmetry, channel a alone) | ≤ 1.5 % | 0.036 % | 0.047 % | 0.0002 % | schematic | met; asymmetry_typical (≤ 0.3 %) met |
| asymmetry_mismatch, 10 seeds at tt | ≤ 1.5 % each | 0.060 to 0.424 % in the 9 seeds that ran; seed 10 stopped at 0.573 ms | | | schematic | pending |
| comparator_delay (delay) | ≤ 5 µs | 1.93 µs | stopped at 2.001 ms | 2.42 µs | schematic | pending |
| comparator_delay, channel alone (channel_delay) | ≤ 5 µs | 4.09 µs | 3.52 µs | 4.80 µs | extracted | met, SIGNOFF PASS |
| comparator_offset_sigma, 30 seeds at tt (cmp_offset) | ≤ 2 mV | 1.11 mV over 29 seeds (−1.62 to +2.49 mV); seed 14 stopped | | | schematic | pending |
| unit_offset (dc_offset) | ≤ 1 mV | 0.00035 mV | 0.0024 mV | 0.00022 mV | schematic | met |
| output_stability (stability) | ≥ 45° | 63.1° | 71.4° | 57.1° | schematic | met |
| buffer_startup (startup) | ≤ 100 µs | 3.61 µs | 5.83 µs | 2.13 µs | schematic | met |
| model_agreement (model) | ≤ 1 % | 0.060 % | 0.064 % | 0.020 % | model against schematic | met |
| model_dynamic_range (model, stretch) | ≥ 40 dB | 37.3 dB | 37.3 dB | 35.7 dB | model | printed, unmet (gates nothing) |

At an exactly balanced input (b and c at the common mode, startup bench), the whole unit draws
2.89, 2.61 and 3.08 µA at tt, slow_cold and fast_hot. The 0 mV pedestal of dc_offset.sp at
nominal is 0.27, 0.25 and 0.42 mV.

### Model

`energy/model.py` computes the mean-absolute transfer, the asymmetry, the pedestal and the
output noise from block parameters, and the model bench (`energy/model_bench.py`, a command
bench of `signoff/energy.toml`) takes every parameter from block decks run at the same corner
through signoff's header and netlist: the transconductor's tables in both chop phases, the
flip and summing-mirror ratios, the pedestal source, the IV converter's transimpedance and band,
the comparator's offset, skew and delay against slope, the charge per swap and the chopper's
residual. It then runs the whole unit on 100 mV at 875 Hz and compares. In the CI run above the
model agrees within 0.06 % at every corner (197.8 against 197.7 mV at tt). Noise is a .noise
estimate, because ngspice devices are silent in a transient: 0.42 mV rms at the output at tt
over 1 Hz to the IV converter's 58.8 kHz band (no detector band is stated), 2.0 µV/√Hz referred
to one input at 1 kHz. Counted over that whole band, it puts the lower end of the 10 % range
near 4 mV, so the stretch row model_dynamic_range is missed (design notes, Model).

The planted faults are `tests/faults/unequal_beta.patch` (one cross-coupled decision device with
a second unit in series, aimed at comparator_delay) and `tests/faults/miller_cap_on_x.patch`
(the IV converter's Miller capacitor on the first stage output instead of behind its nulling
resistor). In the CI run output_stability caught the second one, which also moves the model
(output band 58.8 to 72.8 kHz, output noise 0.42 to 0.58 mV rms at tt, model bench on a
patched copy). unequal_beta could catch nothing, because comparator_delay already has no figure
at slow_cold without it, so it is pending too. The layout fault
`tests/faults/cross_gate_on_drain_track.patch` is aimed at the channel's LVS, which caught it.

### Mismatch

Every matched path has a fixed-seed mismatch run. The runs and their spreads so far:

| Figure | Seeds | Spread | Run and netlist | Aim or limit |
|---|---|---|---|---|
| asymmetry, channel a alone | 30 | 0.008 to 0.467 %, mean 0.149 %, sigma 0.138 % in the 16 seeds that ran, every one within the 0.5 % aim (worst single period 2.19 %); 14 seeds stopped | `make mismatch-asymmetry` (its table written by the records line of that target after signoff sim returned an error for the stopped seeds), schematic, 4.096 kHz, `doc/results/mismatch_asymmetry.rst` | limit 1.5 % each, aim 0.5 % |
| asymmetry_mismatch, channel a alone | 10 | 0.060 to 0.424 % in the 9 seeds that ran; seed 10 stopped | the CI run above, schematic, 4.096 kHz, 10 nA flip standing current, `doc/results/ci_asymmetry.rst` | limit 1.5 % each, aim 0.5 %: met in every seed that ran |
| asymmetry, channel a alone, channel extracted in the unit | 3 of 10, and 8 of 30 | 0.154, 0.118 and 0.035 % in seeds 1 to 3; 0.035 to 0.295 % in the 8 seeds that finished | CI run of commit d3d754c, stopped after 66 minutes, and `make mismatch-asymmetry` on the same netlist, stopped to free the machine; no table written | limit 1.5 % each, aim 0.5 %: met in every seed that finished |
| comparator_offset_sigma | 30 | sigma 1.11 mV, mean −0.025 mV, −1.62 to +2.49 mV over 29 seeds; seed 14 stopped | same, `doc/results/ci_cmp_offset.rst` | limit 2 mV |
| transfer error at the 10 mV point | 10 | −16.7 to +15.2 %, sigma 12.8 % in the 5 seeds that ran; 5 seeds stopped in the 10 mV segment | `make mismatch-transfer`, schematic, 4.096 kHz, `doc/results/mismatch_transfer.rst` | set by the 0 mV pedestal's 3.1 mV sigma against the 19.8 mV output of the 10 mV point |
| unit_offset, ±20 mV DC | 30 | 0.0002 to 0.0027 mV (unchopped: −12.5 to +5.8 mV over 16 seeds) | `make mismatch-offset`, schematic, 4.096 kHz, 10 nA flip standing current, `doc/results/mismatch_offset.rst` | aim 1 mV: met in every seed |
| 0 mV pedestal | 30 | −5.1 to +7.9 mV, mean 0.85 mV, sigma 3.1 mV; 24 seeds outside ±1 mV (with 2 nA standing current: −1.8 to +10.1 mV, mean 3.1 mV; unchopped: −12 to +60 mV) | same run | aim ±1 mV: missed |
| transconductor input-referred error | 8 | about 4.5 mV sigma, from about 11 mV with the first mirrors | gm_dc.sp, schematic | chopped away |
| OTA output offset | 16 | 1.24 mV sigma, from 1.48 mV | iv_dc.sp, schematic | about 6 % of the 10 mV point at one sigma |

The 30-seed asymmetry run was made before the flip input's standing current went from 2 to
10 nA, and ngspice stopped 14 of its seeds, so it does not show the 30-seed target met. With
2 nA, the flip input filled at a quiet input whenever one transconductor output's instantaneous
error was larger, which made the pedestal one-sided (mean 3.1 mV) and stopped asymmetry seeds at
chop edges. With 10 nA and a 15-unit pedestal source matched to it, the fill is gone and the
pedestal's mean is 0.85 mV, but its sigma is 3.1 mV. It is now set by how well the pedestal
source matches the three flip inputs' standing currents, which come from four branches of the
bias bank. The design notes give the details and the next step.

### Corner crossings

Outside CI, each block's shortest bench was run at the crossings that the ranges allow: ss at
3.0 V and −40 °C with typical passives, ff at 3.0 V and 85 °C with bcs passives, and passives
against transistors (ss, 3.0 V, −40 °C with bcs, and ff, 3.6 V, 85 °C with wcs). The run was made
on the design as it stands, with the self-biased comparator buffer and the 10 nA flip standing
current (`make crossings`, schematic, table in `doc/results/crossings.rst`). Every block works at
every crossing except the summing mirror at ff, 3.6 V, 85 °C with wcs passives, whose pedestal
residue of −48 pA is over its 40 pA bound (3 % of the 10 mV mean of isum). That miss is listed
here and in the design notes (Pedestal under mismatch), because the bound is the block bench's
own and no row of the specification is judged at a crossing.

| Block | Closest figure at a crossing | Bound |
|---|---|---|
| chopper | both phases positive, ratio 1.000 | 0.9 to 1.1 |
| transconductor | compression 0.65 % at ff, 3.0 V, 85 °C | 1.5 % |
| rectifier | residue 9.6 pA at ff, 3.6 V, 85 °C with wcs | 40 pA |
| summing mirror | residue −48 pA at ff, 3.6 V, 85 °C with wcs (missed) | 40 pA |
| IV converter | large-signal gain 86.3 dB, phase margin 54.9° at ff, 3.0 V, 85 °C | 80 dB, 45° |
| comparator | 2.71 µs at ff, 3.6 V, 85 °C with wcs | 5 µs |

### CPU time

The CI run above took 102 min of wall time and 716 CPU minutes on 8 cores, with one ngspice
thread a run; the same circuits took 46 min and 313 CPU minutes on the machine of the CI run of
commit a2240f2, so this machine runs ngspice at about half that speed. Either way CI misses its
30-minute aim. The longest run is tones at tt, which is over the 10 CPU-minute target, because
every chop edge costs the simulator 100 to 200 time points. Wall times of single runs, eight at
a time on the 8 cores (from the run folders' file times):

| Bench | Simulated time | Schematic unit, CI run of commit a2240f2 | Schematic unit, CI run of commit 4fe4043 | Extracted channel in the unit (CI run of commit d3d754c, stopped) |
|---|---|---|---|---|
| tones | 18.5 ms | 1,545 s at tt, 1,445 s at fast_hot | 3,560 s at tt, 3,221 s at fast_hot | not finished after 66 min at tt and fast_hot; stopped at 2.500 ms at slow_cold |
| transfer | 11.4 ms | 689 s at tt | 1,416 s at tt | about 2,480 s at tt (the first 31 min beside another job) |
| asymmetry | 5.75 ms | 904 s at tt | 1,956 s at tt, 940 s for sample 1 | over the 60-minute limit at tt and slow_cold; 1,642 s at fast_hot; about 1,130 s a mismatch sample |
| delay | 3.5 ms | 329 s at tt | 745 s at tt | not reached before the run was stopped |
| cmp_offset | 1 ms | about 80 s a seed | 220 to 320 s a seed | not reached |
| startup | 2 × 0.3 ms | 206 s at tt | 459 s at tt | about 6 min at tt (`signoff sim`, alone) |
| model | block decks and 3.4 ms of the unit | about 6 CPU min a corner (development runs) | 646 s at tt | about 12 min at tt (`signoff sim`, beside other jobs) |

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (it is
not part of this repository). Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, each
row with its reason and best figure. The configurations are `signoff/energy.toml` (the whole
unit, kind models), which includes the specification's limits in `signoff/energy.limits.toml`,
and `signoff/channel.toml` (the drawn channel alone, kind analog), which includes
`signoff/channel.limits.toml`.

## Using it

Two commands do all the set-up on a fresh machine with ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under
`PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make sim` | the main job: installs the Python packages, then runs the three-tone bench of the whole unit at the typical corner and prints its figures |
| `make test` | installs the Python packages and runs the tests of the measurement code |

Other targets are `make tables` (the gm/ID and inverter delay tables in `build/tables/`, from
which the sizes were taken), `make layout` (the channel's GDS in `build/layout/`) and
`make layout-png`, `make bench BENCH=delay CORNER=slow_cold` (one bench at one corner),
`make crossings` (each block's shortest bench at the corner crossings, with its table in
`doc/results/crossings.rst`), the mismatch runs `make mismatch-asymmetry` (30 seeds),
`make mismatch-transfer` (10 seeds) and `make mismatch-offset` (30 seeds), each of which writes its
table in `doc/results/`, `make records RUN=<run folder>` (the tables `doc/results/ci_*.rst` of every
run of a whole `signoff run signoff/energy.toml`, stopped runs included), `make datasheet RUN=<run folder>` (`doc/datasheet.rst` and its plots from the same run folder and the records), and `make ci` (tables and
layout, then `signoff run` on every configuration in `signoff/`). CI runs `.ci/run`, which calls `make test` and `make ci`.

## Channel layout

The channel (chopper, transconductor, comparator and rectifier) is drawn by `layout/channel.py`, a
KLayout script that places the kit's PCells (nmosHV, pmosHV, rhigh, ntap1, ptap1) in rows. Every
net of a row has one straight Metal2 track in the channel above it, reached by Metal1 stubs, and
nets that span rows are joined by Metal3 trunks placed next to their pins. Series strings are
joined on Metal2 at the device, and the degeneration resistors form one horizontal rhigh bank
with a dummy line above and below. The chopper's two isolation devices (long NMOS held on) sit
at the start of the chopper's NMOS row. Matched groups are interdigitated or
common-centroid with dummies at both ends: the transconductor's pair (A A B B B B A A over its two
source wells), its tails (interleaved over two rows about the bias diode) and its output mirrors,
the comparator's pair (A B B A under B A A B), its decision quad (diodes outside, cross pair
inside), and the chopper's gates. Substrate rings enclose the transconductor and the comparator.

`make layout` writes `build/layout/channel.gds` and `build/layout/rectifier.gds`, and
`make layout-png` draws `doc/images/channel_layout.png`. The channel has its own sign-off
configuration, `signoff/channel.toml`, whose bench `tb/channel_delay.sp` runs the extracted
channel alone with the bias bank, one summing-mirror input and the unit's chop clocks.

![Channel layout](doc/images/channel_layout.png)

| Figure | Value (`signoff run signoff/channel.toml` in the CI run above, extracted channel) |
|---|---|
| size | 279 × 221 µm (61,720 µm²) |
| DRC (kit deck) | no violation |
| LVS | match, 198 devices and 145 nets |
| wiring capacitance (`channel.wiring_fF`) | 2,081 fF |
| comparator_delay at tt, slow_cold, fast_hot | 4.09, 3.52 and 4.80 µs (at most 5 µs; 2.42 µs in the whole unit on the schematic at fast_hot) |
| layout fault `cross_gate_on_drain_track` | caught by LVS |

The drawn blocks carry no estimated wire loads, since the extraction gives their wiring. The
whole unit's benches do not yet simulate the extracted channel. With the channel's layout key in
`signoff/energy.toml`, a CI run (commit d3d754c, stopped after 66 minutes) gave transfer 1.52,
1.03 and 2.53 % at tt, slow_cold and fast_hot, asymmetry 0.086 % at fast_hot and 0.154, 0.118
and 0.035 % in mismatch samples 1 to 3, but the asymmetry runs at tt and slow_cold exceeded
their 60-minute limit with no figure. The cause is not yet shown (design notes, Extracted
channel in the unit). That step stays on the pending list, and the unit's rows are judged on
the schematic, which lacks the drawn blocks' wire estimates, so its delays read low (1.93 µs at
tt against 4.09 µs for the extracted channel alone). The wiring roughly doubles the comparator's delay, so fast_hot keeps only about 4 % of
margin. The four load units of the comparator's level shifter are drawn as one 4 µm wide
device, because four separate units put about 50 µm more track on its output node. LVS merges
them, but that ratio now rests on width rather than on a count of identical units.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `energy_unit.spice` |
| `tb/` | the whole-unit testbenches that `signoff` runs, and `tb/blocks/` with block testbenches |
| `tables/` | the gm/ID and delay decks behind `make tables` |
| `layout/` | the channel's layout script and the script of its picture |
| `energy/` | Python: simulation runner for the tables, measurements, the post-processing of each bench, the model of the unit and its bench (`model.py`, `model_bench.py`), and the generators of the result tables and the datasheet |
| `tests/` | pytest tests of the measurement code, the model and the generators; `tests/cases/` holds their inputs and the patched copies of the bench checks, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`doc/datasheet.rst`, generated), design review, design notes, and `doc/results/` with the tables generated from runs |

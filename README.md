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

The figures below come from the runs named in each row, simulated with ngspice 45 and the kit's
sg13_hv models. The corners are tt (3.3 V, 27 °C), slow_cold (ss, 3.0 V, −40 °C, resistors and
capacitors wcs) and fast_hot (ff, 3.6 V, 85 °C, bcs). The design changed during this revision
(chopper, comparator buffer, clock rate, extraction), so the rows come from several runs, and
each run is named with its netlist and clock. A full `signoff run signoff/energy.toml` of the
final design (schematic unit, 4.096 kHz) was not completed in this revision. In the last
`.ci/run` on a clean clone, `signoff/channel.toml` ended SIGNOFF PASS, but the transfer bench of
the whole unit stopped at slow_cold with "Timestep too small" at a decision of the new comparator
(see the design notes, Timestep too small at comparator decisions), so the unit's CI run does not
pass yet. CI makes that run on every landing, and
`build/signoff/energy/spec/values.csv` then feeds `python3 -m energy.records corners`.

| Row (bench) | Limit | Figure | Run and netlist | Status |
|---|---|---|---|---|
| function_typical, function (tones) | ≤ 2 % | 0.028 % at tt (gains of a, b, c 1.027 V/V each) | `signoff sim` tones, tt, schematic, 8.192 kHz | met at tt; other corners in CI |
| power, larger of tones and quiet (tones) | ≤ 15 µW | 9.35 µW at tt | same run | met |
| transfer (transfer) | ≤ 3 % | 0.70 % at tt, worst at 10 mV; gain 1.027 V/V | `signoff sim` transfer, tt, schematic, first comparator, 8.192 kHz, 3-period bench | met at tt |
| asymmetry (asymmetry, channel a alone) | ≤ 1.5 % | see the next row and CI | | in CI |
| asymmetry_mismatch, 10 seeds | ≤ 1.5 % each | see *Mismatch* below | | in CI |
| comparator_delay (delay) | ≤ 5 µs | 1.98 µs at tt on the schematic; 4.31 µs at tt in the unit with the first comparator extracted | `energy.spice` delay, tt, schematic; `signoff sim` delay, extracted | met at tt |
| comparator_delay on the channel alone (channel_delay) | ≤ 5 µs | 4.10, 3.53 and 4.81 µs | `signoff run signoff/channel.toml`, extracted, 8.192 kHz | met, SIGNOFF PASS |
| comparator_offset_sigma, 30 seeds (cmp_offset) | ≤ 2 mV | not rerun in this revision (1.03 mV with the first comparator) | | in CI |
| unit_offset (dc_offset) | ≤ 1 mV | see *Mismatch* below | | in CI |
| output_stability (stability) | ≥ 45° | 63.8°, 72.0° and 57.9° at tt, slow_cold and fast_hot | `energy.spice` stability.sp, two-deep OTA load | met |
| buffer_startup (startup) | ≤ 100 µs | 2.51 µs at tt, both polarities; supply 2.79 µA with b and c at exactly zero | `signoff sim` startup, tt, schematic | met at tt |
| model_agreement, model_dynamic_range (model) | ≤ 1 %, ≥ 40 dB | no figure | | pending: model bench not built |

The planted fault `tests/faults/unequal_beta.patch` (one cross-coupled decision device with a
second unit in series) is aimed at comparator_delay, and the layout fault
`tests/faults/cross_gate_on_drain_track.patch` at the channel's LVS, which caught it.

### Mismatch

Every matched path has a fixed-seed mismatch run. The runs and their spreads so far:

| Figure | Seeds | Spread | Run and netlist | Aim or limit |
|---|---|---|---|---|
| unit_offset, ±20 mV DC | 30 | 0.0015 to 0.0034 mV (unchopped: −12.5 to +5.8 mV over 16 seeds) | `make mismatch-offset`, schematic, 8.192 kHz, table in `doc/results/mismatch_offset.rst` | aim 1 mV: met in every seed |
| 0 mV pedestal | 30 | −1.8 to +10.1 mV, mean 3.1 mV, sigma 2.8 mV; 24 seeds outside ±1 mV (unchopped: −12 to +60 mV) | same run | aim ±1 mV: missed |
| asymmetry, channel a alone | 2 | 0.16 and 0.027 % (worst single period 0.51 and 0.12 %, 3-period 0.045 and 0.009 %) | `energy.spice` asymmetry.sp, schematic, first comparator, 8.192 kHz | limit 1.5 %, aim 0.5 % |
| asymmetry_mismatch, channel a alone | 10 | in CI on every landing | `signoff run signoff/energy.toml`, schematic, 4.096 kHz | limit 1.5 % each |
| comparator_offset_sigma | 30 | in CI on every landing (1.03 mV with the first comparator) | same | limit 2 mV |
| transconductor input-referred error | 8 | about 4.5 mV sigma, from about 11 mV with the first mirrors | gm_dc.sp, schematic | chopped away |
| OTA output offset | 16 | 1.24 mV sigma, from 1.48 mV | iv_dc.sp, schematic | about 6 % of the 10 mV point at one sigma |

The 30-seed asymmetry run (`make mismatch-asymmetry`) and the 10-seed transfer run
(`make mismatch-transfer`) were not run in this revision, because one extracted asymmetry sample
takes about 20 CPU minutes. The pedestal comes mostly from the rectifier's flip input, whose 2 nA
standing current is smaller than the instantaneous error of one transconductor output in most
seeds: at a quiet input the flip input then fills, and its charge moves to the summing input at
each chop edge. It is one-sided, which is why its mean is 3 mV. A larger standing current with a
matched pedestal source is the fix in view.

### Corner crossings

Outside CI, each block's shortest bench was run at the crossings that the ranges allow: ss at
3.0 V and −40 °C with typical passives, ff at 3.0 V and 85 °C with bcs passives, and passives
against transistors (ss, 3.0 V, −40 °C with bcs, and ff, 3.6 V, 85 °C with wcs). Every block works
at each of them. The run was made with the first comparator and with the blocks' estimated wire
loads (`make crossings`, table in `doc/results/crossings.rst`); it was not repeated for the new
comparator buffer.

| Block | Closest figure at a crossing | Limit |
|---|---|---|
| chopper | both phases positive, ratio 1.000 | 0.9 to 1.1 |
| transconductor | compression 0.65 % at ff, 3.0 V, 85 °C | 1.5 % |
| rectifier | residue 11 pA at ff, 3.6 V, 85 °C with wcs | 40 pA |
| summing mirror | input at 0.41 V at ff | 0.3 to 1.3 V |
| IV converter | loop gain 84.3 dB, phase margin 61.2° at ff, 3.0 V, 85 °C | 80 dB, 45° |
| comparator (first buffer) | 2.92 µs at ff, 3.6 V, 85 °C with wcs | 5 µs |

### CPU time

User CPU seconds of one ngspice run at tt on a shared 8-core machine. The longest run is over
the 10 CPU-minute target, because every chop edge costs the simulator 100 to 200 time points
and the extracted channel about doubles the cost again.

| Bench | Simulated time | Schematic, 8.192 kHz | Extracted channel |
|---|---|---|---|
| tones | 18.5 ms (17.55 ms then) | 1,649 s | not completed (estimated 45 to 60 min at 4.096 kHz) |
| transfer | 11.4 ms (17.15 ms then) | 1,093 s | not completed |
| asymmetry | 5.75 ms | about 270 s per mismatch sample | over 20 CPU min at 8.192 kHz |
| delay | 3.5 ms | 326 s | 495 s (first comparator) |
| startup | 2 × 0.3 ms | 152 s | not measured |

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
table in `doc/results/`, and `make ci` (tables and layout, then `signoff run` on every
configuration in `signoff/`). CI runs `.ci/run`, which calls `make test` and `make ci`.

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

| Figure | Value (`signoff run signoff/channel.toml`, extracted channel) |
|---|---|
| size | 279 × 222 µm (61,900 µm²) |
| DRC (kit deck) | no violation |
| LVS | match, 198 devices and 145 nets |
| wiring capacitance (`channel.wiring_fF`) | 2,050 fF |
| comparator_delay at tt, slow_cold, fast_hot | 4.10, 3.53 and 4.81 µs (at most 5 µs; 2.42 µs on the schematic at fast_hot) |
| layout fault `cross_gate_on_drain_track` | caught by LVS |

The drawn blocks carry no estimated wire loads, since the extraction gives their wiring. The
whole unit's benches do not yet simulate the extracted channel: with the channel's layout key
in `signoff/energy.toml` each run took about twice as long or more (a 3.5 ms delay run over
14 CPU minutes, an asymmetry sample over 20), a CI run would have needed about 1,000 CPU
minutes, and two of three extracted asymmetry samples stopped with "Timestep too small". That
step stays on the pending list, and the unit's rows are judged on the schematic, which now
lacks the drawn blocks' wire estimates, so its delays read low (1.98 µs at tt against 4.10 µs
for the extracted channel alone). The wiring roughly doubles the comparator's delay, so fast_hot keeps only about 4 % of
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
| `energy/` | Python: simulation runner for the tables, measurements, and the post-processing of each bench |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, and `doc/results/` with the tables generated from runs |

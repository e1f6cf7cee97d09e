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
 in_a ─┬──────────► GM ══ outa, outb ══► REC ══ s_a ══► SUM ─┐
       └──────────► CMP ─── q_a ───────► (steers)            │
 in_b ─── channel b (same) ════════════════ s_b ══► SUM ─────┼── isum ──► IV: two-stage OTA, Rf ∥ Cf ──► vout
 in_c ─── channel c (same) ════════════════ s_c ══► SUM ─────┘
 vcm  ─── reference of every GM, CMP and of IV (MIM decoupled inside)
 iref ─── BIAS ─── eleven 20 nA sinks
```

## Results

Every figure below comes from the schematic (estimated wire loads, no layout yet), simulated with
ngspice 45 and the kit's sg13_hv models, in one `signoff run signoff/energy.toml` of `.ci/run` on a
clean clone (the run that CI repeats on every landing). The corners are tt (3.3 V, 27 °C),
slow_cold (ss, 3.0 V, −40 °C, resistors and capacitors wcs) and fast_hot (ff, 3.6 V, 85 °C, bcs).
The verdict of that run is SIGNOFF OPEN, with only model_agreement failing, and it is pending.

| Row (bench) | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, function (tones) | ≤ 2 % | 0.0056 % | 0.0004 % | 0.032 % | met |
| power at 3.3 V, reference included (tones) | ≤ 15 µW | 8.85 µW | — | — | met (tt only) |
| transfer, 10 to 150 mV against the proportional fit (transfer) | ≤ 3 % | 0.39 % | 0.28 % | 0.98 % | met |
| transfer_gain, reported (transfer) | none | 1.036 V/V | 1.089 V/V | 0.958 V/V | reported |
| free-fit intercept (transfer) | none | 0.089 mV | 0.055 mV | 0.240 mV | reported |
| asymmetry at 150 mV (asymmetry) | ≤ 1.5 % | 0.0030 % | 0.012 % | 0.0020 % | met on the schematic |
| asymmetry_typical, stretch (asymmetry) | ≤ 0.3 % | 0.0030 % | — | — | met on the schematic |
| largest S − F at a swap (asymmetry) | none | 36.5 mV | 34.5 mV | 43.4 mV | reported |
| comparator_delay at 10 mV (delay) | ≤ 5 µs | 2.22 µs | 1.92 µs | 2.44 µs | met on the schematic |
| comparator_offset_sigma, 30 seeds (cmp_offset) | ≤ 2 mV | 1.03 mV (mean 0.32 mV) | — | — | met (tt only) |
| unit_offset at ±20 mV (dc_offset) | ≤ 1 mV | 0.0003 mV | 0.0005 mV | 0.0002 mV | met |
| 0 mV pedestal (dc_offset) | none | 0.107 mV | 0.099 mV | 0.204 mV | reported |
| output_stability (stability) | ≥ 45° | 66.7° at 34.8 kHz | 74.8° at 36.3 kHz | 61.1° at 35.6 kHz | met |
| buffer_startup, later of +20 and −20 mV (startup) | ≤ 100 µs | 4.1 µs | 6.5 µs | 2.5 µs | met |
| model_agreement (model) | ≤ 1 % | no figure | | | pending: model bench not built |
| model_dynamic_range, stretch (model) | ≥ 40 dB | no figure | | | pending: model bench not built |

The planted fault `tests/faults/unequal_beta.patch` (one cross-coupled decision device with a
second unit in series) makes comparator_delay fail, and the run's faults check passed.

Outside CI, each block's shortest bench was also run at the crossings that the ranges allow:
ss at 3.0 V and −40 °C with typical passives, ff at 3.0 V and 85 °C with bcs passives, and
passives against transistors (ss, 3.0 V, −40 °C with bcs, and ff, 3.6 V, 85 °C with wcs). Every
block works at each of them. The closest figures are the transconductor's compression at
150 mV (0.65 % at ff, 3.0 V, 85 °C against 0.20 % at tt), the loop's phase margin (61.2° there)
and the comparator's delay (2.92 µs at ff, 3.6 V, 85 °C with wcs). The figures are in *Block
benches at the corner crossings*.

The supply current that the start-up bench prints after start-up (48.5 µA at tt) is high
because channels b and c are held at exactly zero there, where each comparator settles at
balance and draws about 24 µA (see the design notes and `signoff/pending`). With signals
present, as in the tones bench, the unit draws 2.7 µA at tt. A note of the run also says that
in some cmp_offset samples the operating point converged only through ngspice's transient
fallback.

### CPU time

User CPU seconds of one ngspice run, measured with `signoff sim` at tt and with the project's
runner at slow_cold, while several runs shared the machine's 8 cores. The whole of `.ci/run` took
23 minutes of wall time on 8 cores.

| Bench | Simulated time | tt | slow_cold |
|---|---|---|---|
| tones | 16.55 ms | 464 s | 472 s |
| transfer | 17.15 ms | 333 s | not measured |
| asymmetry | 6 ms | 115 s | not measured |
| delay | 3.5 ms | 87 s | 110 s |
| cmp_offset (one sample) | 2 ms | 87 s (0.5 µs step) | not run (tt only) |
| dc_offset | 1 ms | 27 s | not measured |
| startup (two ramps) | 2 × 0.3 ms | 58 s | not measured |
| stability | AC | 7 s | not measured |

The longest run is tones, 472 s (7.9 min) at slow_cold.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (it is
not part of this repository). Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, each
row with its reason and best figure. The configuration is `signoff/energy.toml`, which includes
the specification's limits in `signoff/energy.limits.toml`.

## Using it

Two commands do all the set-up on a fresh machine with ngspice, the IHP SG13G2 kit under
`PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make sim` | the main job: installs the Python packages, then runs the three-tone bench of the whole unit at the typical corner and prints its figures |
| `make test` | installs the Python packages and runs the tests of the measurement code |

Other targets are `make tables` (the gm/ID and inverter delay tables in `build/tables/`, from
which the sizes were taken), `make bench BENCH=delay CORNER=slow_cold` (one bench at one corner),
`make crossings` (each block's shortest bench at the corner crossings, outside CI, with its table in
`doc/results/crossings.rst`) and `make ci` (tables, then `signoff run` on every configuration in
`signoff/`). CI runs `.ci/run`, which calls `make test` and `make ci`.

## Channel layout

The channel (chopper, transconductor, comparator and rectifier) is drawn by `layout/channel.py`, a
KLayout script that places the kit's PCells (nmosHV, pmosHV, rhigh, ntap1, ptap1) in rows. Every
net of a row has one straight Metal2 track in the channel above it, reached by Metal1 stubs, and
nets that span rows are joined by Metal3 trunks placed next to their pins. Series strings are
joined on Metal2 at the device, and the degeneration and isolation resistors form one horizontal
rhigh bank with a dummy line above and below. Matched groups are interdigitated or
common-centroid with dummies at both ends: the transconductor's pair (A A B B B B A A over its two
source wells), its tails (interleaved over two rows about the bias diode) and its output mirrors,
the comparator's pair (A B B A under B A A B), its decision quad (diodes outside, cross pair
inside), and the chopper's gates. Substrate rings enclose the transconductor and the comparator.

`make layout` writes `build/layout/channel.gds` and `build/layout/rectifier.gds`, and
`make layout-png` draws `doc/images/channel_layout.png`. The channel has its own sign-off
configuration, `signoff/channel.toml`, whose bench `tb/channel_delay.sp` runs the extracted
channel alone with the bias bank, one summing-mirror input and the unit's chop clocks.

![Channel layout](doc/images/channel_layout.png)

| Figure | Value |
|---|---|
| size | 256 × 208 µm (53,200 µm²) |
| DRC (kit deck) | no violation |
| wiring capacitance (`channel.wiring_fF`) | 1,795 fF |
| comparator_delay at tt, slow_cold, fast_hot | 4.31, 3.72 and 4.77 µs (at most 5 µs; 2.24 µs on the schematic at tt) |

LVS refuses the channel's schematic while the blocks carry their estimated wire loads (the kit's
`cparasitic`), because no layout can match an ideal element. With those lines removed the layout
matches the schematic (155 devices and 104 nets after parallel devices are merged) and LVS
catches the planted layout fault `tests/faults/cross_gate_on_drain_track.patch`. Until then the
channel's run fails lvs and faults, which `signoff/pending` lists.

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
| `doc/` | design review and design notes |

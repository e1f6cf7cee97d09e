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
ngspice 45 and the kit's sg13_hv models. The run named beside each figure is
`signoff sim signoff/energy.toml BENCH --corner tt` unless it says otherwise. CI runs every bench
at tt, slow_cold (ss, 3.0 V, −40 °C) and fast_hot (ff, 3.6 V, 85 °C) with `signoff run`, and
prints the same table for all three corners.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| function_typical, three-tone mean against the DC gain | ≤ 2 % | 0.0056 % (G_dc = 1.036 V/V) | tones, tt | met |
| function, same at every corner | ≤ 2 % | 0.0056 % tt, 0.0004 % slow_cold | tones, tt; tones at slow_cold by `python3 -m energy.spice tb/tones.sp --corner slow_cold` | met where run |
| power at 3.3 V, reference included | ≤ 15 µW | 8.85 µW | tones, tt | met |
| transfer, 10 to 150 mV against the proportional fit | ≤ 3 % | 0.39 % (worst at 10 mV) | transfer, tt | met |
| transfer_gain (reported) | none | 1.036 V/V, free-fit intercept 0.089 mV | transfer, tt | reported |
| asymmetry at 150 mV | ≤ 1.5 % | 0.0030 % (largest S − F at a swap 36.5 mV) | asymmetry, tt | met on the schematic |
| asymmetry_typical (stretch) | ≤ 0.3 % | 0.0030 % | asymmetry, tt | met on the schematic |
| comparator_delay at 10 mV | ≤ 5 µs | 2.22 µs tt, 1.92 µs slow_cold, 2.44 µs fast_hot | delay, tt; the other corners by `python3 -m energy.spice tb/delay.sp --corner C` | met on the schematic |
| comparator_offset_sigma, 30 seeds | ≤ 2 mV | 1.03 mV (mean 0.32 mV) | cmp_offset, tt, 30 samples; 28 with a 1 µs step and seeds 10 and 14 again with the 0.5 µs step now in the bench | met |
| unit_offset at ±20 mV | ≤ 1 mV | 0.0003 mV, 0 mV pedestal 0.107 mV | dc_offset, tt | met |
| output_stability | ≥ 45° | 66.7° at 34.8 kHz (idle), 72.7° at mid-scale | stability, tt | met |
| buffer_startup, later of +20 and −20 mV | ≤ 100 µs | 4.1 µs (+20 mV), 4.0 µs (−20 mV) | startup, tt | met |
| model_agreement | ≤ 1 % | no figure | model bench not built | pending |
| model_dynamic_range (stretch) | ≥ 40 dB | no figure | model bench not built | pending |

The supply current that the start-up bench prints after start-up is 48.5 µA, because channels b
and c are held at exactly zero there, where each comparator draws about 24 µA (see the design
notes and `signoff/pending`). With signals present, as in the tones bench, the unit draws
2.7 µA.

### CPU time

User CPU seconds of one ngspice run, measured with several runs sharing the machine's 8 cores.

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
which the sizes were taken), `make bench BENCH=delay CORNER=slow_cold` (one bench at one corner)
and `make ci` (tables, then `signoff run` on every configuration in `signoff/`). CI runs
`.ci/run`, which calls `make test` and `make ci`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `energy_unit.spice` |
| `tb/` | the whole-unit testbenches that `signoff` runs, and `tb/blocks/` with block testbenches |
| `tables/` | the gm/ID and delay decks behind `make tables` |
| `energy/` | Python: simulation runner for the tables, measurements, and the post-processing of each bench |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

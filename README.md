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

RESULTS_TABLE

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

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

RESULTS_TABLE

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

| Figure | Value (`signoff run signoff/channel.toml`, extracted channel) |
|---|---|
| size | 279 × 222 µm (61,900 µm²) |
| DRC (kit deck) | no violation |
| LVS | match, 198 devices and 145 nets |
| wiring capacitance (`channel.wiring_fF`) | 2,050 fF |
| comparator_delay at tt, slow_cold, fast_hot | 4.10, 3.53 and 4.81 µs (at most 5 µs; 2.42 µs on the schematic at fast_hot) |
| layout fault `cross_gate_on_drain_track` | caught by LVS |

The drawn blocks carry no estimated wire loads, since the extraction gives their wiring, and
every whole-unit bench of `signoff/energy.toml` simulates the extracted channel (capacitance
only). The wiring roughly doubles the comparator's delay, so fast_hot keeps only about 4 % of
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

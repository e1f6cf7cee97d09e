Mismatch and corner-crossing records
====================================

The mismatch records below were made outside CI with ``make mismatch-asymmetry``,
``make mismatch-transfer`` and ``make mismatch-offset``, on the design before the lean comparator
and the reduced unit counts (the schematic unit of commit a3ed4dd, 932 MOS instances,
trtol = 10), except the 30-seed dc_offset record (``mismatch_offset.rst``), which was rerun on
the present design: unit offset 0.00014 to 0.00059 mV in every seed (aim 1 mV), and the 0 mV
pedestal −6.2 to +8.8 mV, mean 0.84 mV, sigma 3.9 mV, 25 of 30 seeds outside the ±1 mV aim
(missed, the open pedestal finding R12). The asymmetry and transfer records were not rerun. The
corner crossings at the end were rerun on the present design. On the present design the mismatch figures of the CI run are the asymmetry_mismatch and
comparator_offset_sigma samples (``doc/results/ci_asymmetry.rst``, ``doc/results/ci_cmp_offset.rst``).

Mismatch runs
-------------


Every matched path has a fixed-seed mismatch run. The runs and their spreads so far:

.. list-table::
   :header-rows: 1

   * - Figure
     - Seeds
     - Spread
     - Run and netlist
     - Aim or limit
   * - asymmetry, channel a alone
     - 30
     - 0.008 to 0.467 %, mean 0.149 %, sigma 0.138 % in the 16 seeds that ran, every one within the 0.5 % aim (worst single period 2.19 %); 14 seeds stopped
     - ``make mismatch-asymmetry`` (its table written by the records line of that target after signoff sim returned an error for the stopped seeds), schematic, 4.096 kHz, ``doc/results/mismatch_asymmetry.rst``
     - limit 1.5 % each, aim 0.5 %
   * - asymmetry_mismatch, channel a alone
     - 10
     - 0.060 to 0.424 % in the 9 seeds that ran; seed 10 stopped
     - the CI run of commit 4fe4043, schematic, 4.096 kHz, 10 nA flip standing current, ``doc/results/ci_asymmetry.rst``
     - limit 1.5 % each, aim 0.5 %: met in every seed that ran
   * - asymmetry, channel a alone, channel extracted in the unit
     - 3 of 10, and 8 of 30
     - 0.154, 0.118 and 0.035 % in seeds 1 to 3; 0.035 to 0.295 % in the 8 seeds that finished
     - CI run of commit d3d754c, stopped after 66 minutes, and ``make mismatch-asymmetry`` on the same netlist, stopped to free the machine; no table written
     - limit 1.5 % each, aim 0.5 %: met in every seed that finished
   * - comparator_offset_sigma
     - 30
     - sigma 1.11 mV, mean −0.025 mV, −1.62 to +2.49 mV over 29 seeds; seed 14 stopped
     - the CI run of commit 4fe4043, schematic
     - limit 2 mV
   * - transfer error at the 10 mV point
     - 10
     - −16.7 to +15.2 %, sigma 12.8 % in the 5 seeds that ran; 5 seeds stopped in the 10 mV segment
     - ``make mismatch-transfer``, schematic, 4.096 kHz, ``doc/results/mismatch_transfer.rst``
     - set by the 0 mV pedestal's 3.1 mV sigma against the 19.8 mV output of the 10 mV point
   * - unit_offset, ±20 mV DC
     - 30
     - 0.0002 to 0.0027 mV (unchopped: −12.5 to +5.8 mV over 16 seeds)
     - ``make mismatch-offset``, schematic, 4.096 kHz, 10 nA flip standing current, ``doc/results/mismatch_offset.rst``
     - aim 1 mV: met in every seed
   * - 0 mV pedestal
     - 30
     - −5.1 to +7.9 mV, mean 0.85 mV, sigma 3.1 mV; 24 seeds outside ±1 mV (with 2 nA standing current: −1.8 to +10.1 mV, mean 3.1 mV; unchopped: −12 to +60 mV)
     - same run
     - aim ±1 mV: missed
   * - transconductor input-referred error
     - 8
     - about 4.5 mV sigma, from about 11 mV with the first mirrors
     - gm_dc.sp, schematic
     - chopped away
   * - OTA output offset
     - 16
     - 1.24 mV sigma, from 1.48 mV
     - iv_dc.sp, schematic
     - about 6 % of the 10 mV point at one sigma


The 30-seed asymmetry run was made before the flip input's standing current went from 2 to
10 nA, and ngspice stopped 14 of its seeds, so it does not show the 30-seed target met. With
2 nA, the flip input filled at a quiet input whenever one transconductor output's instantaneous
error was larger, which made the pedestal one-sided (mean 3.1 mV) and stopped asymmetry seeds at
chop edges. With 10 nA and a 15-unit pedestal source matched to it, the fill is gone and the
pedestal's mean is 0.85 mV, but its sigma is 3.1 mV. It is now set by how well the pedestal
source matches the three flip inputs' standing currents, which come from four branches of the
bias bank. The design notes give the details and the next step.


Corner crossings
----------------

Each block's shortest bench was run once more on the present design, outside CI, at the
crossings that the ranges allow: ss at 3.0 V and −40 °C with typical passives, ff at 3.0 V and
85 °C with bcs passives, and passives against transistors (ss, 3.0 V, −40 °C with bcs, and ff,
3.6 V, 85 °C with wcs). The block benches use the unit's transient options (trtol = 1). The
table is ``doc/results/crossings.rst`` (``make crossings``, schematic). Every block works at
every crossing except the summing mirror at ff, 3.6 V, 85 °C with wcs passives, whose pedestal
residue of −52.9 pA is over its 40 pA bound (3 % of the 10 mV mean of isum; −48 pA on the
earlier design). That bound is the block bench's own and no row of the specification is judged
at a crossing, so the miss is listed here and in the design notes (Pedestal under mismatch).
With the block benches' earlier options (reltol = 1e-4 and the default charge tolerance) the
comparator's delay bench stopped with "Timestep too small" at 0.572 ms at the same crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Closest figure at a crossing
     - Bound
   * - chopper
     - both phases positive, ratio 1.000
     - 0.9 to 1.1
   * - transconductor
     - compression 0.55 % at ff, 3.0 V, 85 °C
     - 1.5 %
   * - rectifier
     - F − S at rest 3.9 mV at ff, 3.6 V, 85 °C with wcs
     - 50 mV
   * - summing mirror
     - residue −52.9 pA at ff, 3.6 V, 85 °C with wcs (missed)
     - 40 pA
   * - IV converter
     - large-signal gain 86.1 dB, phase margin 57.3° at ff, 3.0 V, 85 °C
     - 80 dB, 45°
   * - comparator
     - rise 1.43 µs at ff, 3.0 V, 85 °C
     - 5 µs

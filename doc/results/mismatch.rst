Mismatch and corner-crossing records
====================================

The mismatch records below are on the extracted channel in the whole unit at tt, with the other
blocks on their schematic. The 30-seed dc_offset record and the 10-seed
transfer record were made outside CI with ``make mismatch-offset`` and
``make mismatch-transfer`` (``mismatch_offset.rst``, ``mismatch_transfer.rst``) at commit 7fc5dab, whose circuits and layout
are those of commit de35d13. The asymmetry
and comparator offset spreads are the asymmetry_mismatch and comparator_offset_sigma samples of
the CI run (``ci_asymmetry.rst``, ``ci_cmp_offset.rst``). The 30-seed asymmetry record
(``make mismatch-asymmetry``) was not rerun on this design; its table is of the design before the
lean comparator.

Mismatch runs
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Seeds
     - Spread
     - Run and netlist
     - Aim or limit
   * - asymmetry_mismatch, channel a alone
     - 10
     - 0.001 to 0.499 %, mean 0.178 %, sigma 0.186 %, all 10 ran (worst single period in ``ci_asymmetry.rst``)
     - the CI run of commit de35d13, extracted channel in the unit
     - limit 1.5 % each, aim 0.5 %
   * - comparator_offset_sigma
     - 30
     - sigma 1.90 mV, mean −0.096 mV, −4.03 to +3.82 mV, all 30 ran (1.54 mV on the channel's schematic before)
     - the CI run of commit de35d13, extracted channel alone with its bias bank and one summing
       input
     - limit 2 mV
   * - unit_offset, ±20 mV DC
     - 30
     - 0.0138 to 0.0161 mV
     - ``make mismatch-offset``, extracted channel in the unit, ``mismatch_offset.rst``
     - aim 1 mV: met in every seed
   * - 0 mV pedestal
     - 30
     - −4.02 to +3.87 mV, mean −0.22 mV, sigma 1.80 mV; 16 seeds outside ±1 mV (3.9 mV sigma and
       25 seeds outside on the previous design's schematic)
     - same run
     - aim ±1 mV: missed
   * - transfer error at the 10 mV point
     - 10
     - −19.3 to +8.8 %, mean −4.9 %, sigma 8.6 %; 9 seeds outside ±3 % (previous design: sigma
       12.8 % in the 5 seeds that ran)
     - ``make mismatch-transfer``, extracted channel in the unit, ``mismatch_transfer.rst``
     - aim ±3 %: missed, set by the pedestal against the 19.1 mV output of the 10 mV point
   * - pedestal budget by device group
     - 30
     - 1.75 mV in all: summing strings 1.00 mV, IV OTA 1.12 mV, summing bias units 0.58 mV,
       flip mirror 0.33 mV, the rest 0.01 mV or less
     - ``make pedestal-budget``, operating points of the schematic at tt with q held,
       ``pedestal_budget.rst``
     - design estimate

The pedestal is now set by the 2:1 ratio of each summing mirror against its 10 nA input bias,
and by the IV OTA's own input offset, which reaches vout directly. Each rectifier cancels its
flip input's standing current itself, with two sinks that the chop clock swaps, and the summing
inputs' bias and the pedestal source share one diode (doc/sizing/pedestal.rst).


Corner crossings
----------------

Each block's shortest bench was run once more on the present design, outside CI, at the
crossings that the ranges allow: ss at 3.0 V and −40 °C with typical passives, ff at 3.0 V and
85 °C with bcs passives, and passives against transistors (ss, 3.0 V, −40 °C with bcs, and ff,
3.6 V, 85 °C with wcs). The block benches use the unit's transient options (trtol = 1). The
table is ``doc/results/crossings.rst`` (``make crossings``, schematic). Every block works at
every crossing. The largest residue at isum is 22.6 pA, in the rectifier's bench at ff, 3.6 V,
85 °C with wcs passives, against the benches' own 40 pA bound.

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
     - F − S at rest 11.3 mV and residue 22.6 pA at ff, 3.6 V, 85 °C with wcs
     - 50 mV, 40 pA
   * - summing mirror
     - residue 2.3 pA at ff, 3.6 V, 85 °C with wcs
     - 40 pA
   * - IV converter
     - large-signal gain 86.1 dB, phase margin 58.1° at ff, 3.0 V, 85 °C
     - 80 dB, 45°
   * - comparator
     - rise 1.43 µs at ff, 3.0 V, 85 °C
     - 5 µs

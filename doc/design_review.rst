Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked
concrete cases through it by hand. A second reading of the plan added the cases R1 and R2. Each
finding below keeps its failing case, the fix that went into the design, and the run that covers
it, with the result of that run. Results are from the schematic (no layout exists yet), from one run of .ci/run, and name
their bench and corner. Runs that were not made are said so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - DR1
     - An equal-β decision circuit integrates the preamplifier current. With decision devices
       sized for matching (160 to 300 fF a node) and 25 to 50 nA a side the delay is 50 to 80 µs
       against 5 µs, and the lag costs 6 to 10 % of the 10 mV mean.
     - blocks comparator_delay and transfer
     - The preamplifier carries the gain and the matching, the decision circuit is near minimum
       (about 10 fF a node) with replica-biased floor clamps against wind-up, and the comparator
       budget is 300 nA.
     - delay.sp on the schematic: 2.22 µs at tt and 1.92 µs at slow_cold (2.44 µs at fast_hot), against 5 µs. transfer.sp at tt: 10 mV point 0.39 % from the fit.
   * - DR2
     - A common-mode error e of the transconductor's output copies is rectified into a pedestal
       when the unselected output is dumped (0.5 % copy error gives 18 % at 10 mV).
     - blocks transfer
     - The rectifier subtracts the unselected output through a 1:1 flip mirror, so e appears
       only as (1 − k_flip)·e, and every output leg is cascoded.
     - dc_offset.sp: 0 mV pedestal 0.107 mV at tt, 0.099 mV at slow_cold, 0.204 mV at fast_hot. transfer.sp: free-fit intercept 0.089, 0.055 and 0.240 mV.
   * - DR3
     - A single-stage IV amplifier gives vout − vcm = isum·(Rf − 1/gm), a 9 % gain term, and
       about 3 mV of systematic offset.
     - blocks transfer and model_agreement
     - Two-stage Miller amplifier whose output stage sources isum, with at least 80 dB of gain.
     - stability.sp at tt: loop gain 91.6 dB at 1 Hz, 66.7° of margin. dc_offset.sp pedestal as for DR2. Model bench: not built.
   * - DR4
     - A ±4 mV triangle is only 2σ at the 2 mV limit, so some samples never trip both ways, and
       dropping them biases sigma low.
     - risks comparator_offset_sigma
     - ±15 mV triangle, the offset as the mean of both trips, and a sample without both trips is
       a failed measurement.
     - cmp_offset.sp at tt over 30 seeds in the CI run: sigma 1.03 mV, every sample with both trips. tests/test_measure.py::test_record_with_one_trip_fails passes.
   * - DR5
     - A dump node made from a sinking replica cannot source the unselected output, collapses by
       about 1.2 V and recharges 50 to 150 fF at every swap (−2.8 % at 20 mV).
     - risks transfer
     - No dump node. The unselected output goes to the flip input F, a common-gate source held
       within 50 mV of the summing input S by a replica at a 2 nA standing current, and each
       channel has its own summing mirror.
     - asymmetry.sp: largest S − F at a swap of channel a 36.5 mV at tt, 34.5 mV at slow_cold, 43.4 mV at fast_hot. transfer.sp at fast_hot: 0.98 %, worst at 10 mV.
   * - DR6
     - A tail mismatch δ appears at the input as δ·R/2, and the asymmetry from an input offset is
       π·Vos/(2A), so the transconductor alone gives about 2.2 % sigma of asymmetry at 150 mV.
     - minor (no row judges transconductor mismatch)
     - Tails sized for matching, the corrected formula in the plan, and the mismatch asymmetry
       reported in the datasheet.
     - not built: the mismatch run of the asymmetry bench is on the pending list.
   * - DR7
     - The gain does not track over corners (R and Rf follow rhigh, 2/gm follows absolute
       temperature), and at fast_hot the pair reaches x = 0.41 with 1.5 % compression.
     - minor, risks transfer at fast_hot
     - Gain range and headroom stated, x ≤ 0.3 at fast_hot, and each corner fitted with its own
       gain.
     - transfer.sp: gain 0.958 V/V and 0.98 % at fast_hot, 1.036 V/V and 0.39 % at tt, 1.089 V/V and 0.28 % at slow_cold.
   * - R1
     - Signed error figures held to a maximum only: an output 10 % low prints −10 and passes a
       2 % limit, and an offset of −1.3 mV passes a 1 mV limit.
     - blocks function, unit_offset, model_agreement
     - tones.error_pct and dc_offset.offset_mv are magnitudes, with their signed values printed
       beside them. Tests feed a 10 % low output and offsets of both signs. The model bench is not
       built yet, and its agreement figure must be a magnitude too.
     - tests/test_post.py (test_tones_error_is_a_magnitude,
       test_dc_offset_is_a_magnitude_in_both_signs), run by make test. Model: not built.
   * - R2
     - The start-up bench expected the high q level that a dead buffer also gives through the
       inverter, so a buffer stuck at zero current would pass.
     - blocks buffer_startup
     - The supply ramp is run with in_a at +20 mV and again at −20 mV, q must settle at the right
       level in each, and the later time is reported. A run where q never settles fails the
       measurement.
     - startup.sp at tt: q correct at both polarities, 4.1 µs (+20 mV) and 4.0 µs (−20 mV). tests/test_post.py::test_startup_with_a_dead_buffer_fails passes.

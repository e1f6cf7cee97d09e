Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked
concrete cases through it by hand. A second reading of the plan added the cases R1 and R2. Each
finding below keeps its failing case, the fix that went into the design, and the run that covers
it, with the result of that run. Results name their bench, corner and netlist (schematic, or
the extracted channel in the whole unit). Runs that were not made are said so.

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
     - cmp_offset.sp at tt over 30 seeds in an earlier CI run (first comparator): sigma 1.03 mV, every sample with both trips. In the CI run of the final design: 1.11 mV over 29 seeds, each with both trips; seed 14 stopped. tests/test_measure.py::test_record_with_one_trip_fails passes.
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

Review of the first landing
---------------------------

The first landing was read as netlists and benches, and its mismatch was measured with fixed
seeds. The findings R3 to R8 came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R3
     - Each transconductor output is the difference of two 75 nA standing currents, and the NMOS
       output mirrors matched to about 5 %. The difference d of the two outputs adds to one half
       cycle and subtracts from the other: 0.95 to 9.6 % of asymmetry over 8 seeds (limit 1.5 %),
       and with a comparator held on one side a 0 mV pedestal of −12 to +60 mV.
     - blocks asymmetry_mismatch
     - The transconductor is chopped from complementary 4.096 kHz clocks (clk, clkb): four
       transmission gates swap its gates between in and vcm, and four switches swap its outputs
       back, so d and the transconductor's offset alternate for every input, DC and quiet
       included. The output mirrors are strong-inversion strings of 1/10 µm units, which cut the
       input-referred error from about 11 to about 4.5 mV sigma (gm_dc.sp, 8 seeds).
     - asymmetry.sp with channel a alone, mismatch seeds of the schematic at tt with an
       8.192 kHz clock and the first comparator: 0.16 and 0.027 % (worst single period 0.51 and
       0.12 %); two more seeds stopped at a decision under looser tolerances. CI run of the
       final design with the flip input at 10 nA (commits a2240f2 and 4fe4043, schematic, 4.096 kHz): 0.060 to
       0.424 % in the nine of ten seeds that ran; ngspice stopped seed 10 at a decision, so
       asymmetry_mismatch is pending. The 30-seed run (2 nA flip input) gave 0.008 to 0.467 % in
       16 seeds, 14 stopped. dc_offset.sp over 30 seeds (make mismatch-offset, schematic,
       4.096 kHz, 10 nA): unit offset 0.0002 to 0.0027 mV (unchopped −12.5 to +5.8 mV); 0 mV
       pedestal −5.1 to +7.9 mV, mean 0.85 mV, sigma 3.1 mV, 24 seeds outside the ±1 mV aim
       (2 nA: −1.8 to +10.1 mV; unchopped −12 to +60 mV), still open. With the channel extracted
       in the unit (CI run of commit d3d754c, stopped after 66 minutes): 0.154, 0.118 and 0.035 %
       in seeds 1 to 3, and 0.035 to 0.295 % in the 8 seeds of make mismatch-asymmetry that
       finished before that run was stopped; the nominal runs at tt and slow_cold exceeded their
       60-minute limit, so the unit's rows stay on the schematic.
   * - R4
     - A chop clock taken from q races its flip-flop on a slow q edge, slips its phase on chatter,
       and leaves DC and quiet inputs unchopped.
     - blocks the chopping remedy if taken from q
     - Not taken: the clock is independent of q, so there is no flip-flop, and DC and quiet inputs
       are chopped too.
     - Not applicable. The single-period and 3-period figures of asymmetry.sp are printed.
   * - R5
     - The DC gain was taken from all three inputs at once, so channel b's gain cancelled exactly
       and a dead channel b passed the function figure.
     - a dead channel passes function
     - Each channel gets its own ±100 mV step, and the function figure is the larger of the
       tones' error and the largest departure of one channel's gain from the mean gain.
     - tones.sp at tt on patched copies (tests/cases): dead channel b 100.0 %, halved channel a
       40.0 %, against 0.051 % unpatched. The crossed channel c stopped with "Timestep too small"
       at the tones' start and gave no figure, and again on the final design (2.499 ms at tt),
       so it stays a listed miss. tests/test_post.py covers all nine cases.
   * - R6
     - With its input exactly at zero the comparator settled at balance and its output inverter
       drew 23.7 µA at tt.
     - risks power with a quiet input
     - The comparator's output stage is bounded at balance (self-biased buffer, follower and
       switch), and the power figure is the larger of the tones' mean and a quiet interval with
       every input exactly at the common mode.
     - tones.sp in the CI run (schematic): 9.35 µW at tt with the quiet interval (quiet mean
       9.20 µW; 234 µW with the first comparator), 11.0 µW at fast_hot; slow_cold stopped
       at 2.499 ms and gave no figure. startup.sp with b and c at exactly zero: 2.79, 2.51 and 2.97 µA of
       supply at tt, slow_cold and fast_hot (48.5 µA at tt before).
   * - R7
     - The comparator's output buffer was a bias-fed PMOS stage, not the self-biased buffer.
     - the specification's buffer and its start-up row are not shown
     - A self-biased (Bazes type) buffer whose tails are driven from its own output, followed by a
       level-shifting follower, a switch and an inverter.
     - startup.sp in the CI run (schematic): 3.60, 5.83 and 2.12 µs at tt, slow_cold and
       fast_hot, both polarities starting. On a copy patched with
       tests/cases/startup_dead_loop.patch (the buffer's tail held off) the bench fails with
       "q_a never settles low".
   * - R8
     - The IV OTA's load mirror gave about 1.5 mV sigma of output offset, 7.6 % of the 10 mV point.
     - transfer in production
     - Two-deep load mirror (3° of phase margin).
     - iv_dc.sp at tt over 16 seeds: 1.48 to 1.24 mV sigma. Still open: about 6 % of the 10 mV
       point at one sigma. The pair now dominates.

Review of the chopping plan
---------------------------

The chopping plan was reviewed by hand, with small simulations of the kit's devices, by a
reviewer who saw only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - At an exactly balanced input, any inverter behind q that sits mid-supply draws tens of µA,
       and the quiet power budget leaves about 0.58 µA a channel.
     - blocks power
     - The comparator's output stage is bounded (R6), and the XOR with its extra inverters was
       dropped: the demodulation is done by switches on the transconductor's outputs.
     - tones.sp at tt: 9.35 µW including the quiet interval.
   * - C2
     - Chopping makes every transient several times more expensive, and the 10 CPU-minute target
       for the longest run had no estimate.
     - risks the CPU target and CI's time
     - Measured and recorded: see the design notes (Simulation cost of the chop edges) and the
       README's CPU table. The 10-minute target is missed.
     - tones.sp at tt on the schematic: 1,649 CPU s.
   * - C3
     - The chop-edge charge budget left out the pass switches' channel charge and the overlap of
       s and sb.
     - risks transfer at 10 mV
     - The demodulation moved to output switches driven straight from clk and clkb, without an
       inverter between the phases.
     - transfer.sp at tt: 0.70 %, worst at 10 mV.
   * - C4
     - The plan's resistor values did not match the kit (0.5/100 µm rhigh is 324 kΩ, not 660 kΩ).
     - minor
     - The figures are taken from the benches, not the plan.
     - gm_dc.sp prints R_eff at each corner (8.95 MΩ at tt).
   * - C5
     - No row exercises the chopping of channels b and c.
     - minor
     - The chopper block bench fails for a chopper that does not swap, or swaps one side only.
     - tb/blocks/chopper_tran.sp at every crossing (doc/results/crossings.rst).

Review of the second landing
----------------------------

The second landing was read as netlists, benches, records and pending rows, and its CI was rerun
on a clean clone at commit a3ed4dd. The cmp_offset seed 14 deck of that run was taken apart
until the cause of its stop was found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R9
     - The stops at comparator decisions are a numerical runaway: a 0.5 µs step across a
       regeneration let one Newton update take the level shift's zr node to −30 V, and ngspice
       retried from that state. With trtol = 10 the same deck stopped or ran depending on the
       maximum step.
     - blocks function, transfer and comparator_delay at slow_cold, two mismatch rows and a fault
     - Fixed. trtol = 1 in every transient bench; the comparator's level shift no longer hangs on
       a weak source (L2); the tones are switched on by a PWL gate, whose breakpoint keeps a step
       from straddling their start while all three comparators sit at balance (with u() the
       tones bench of the lean unit stopped at 2.49993 ms at tt and 2.49914 ms at slow_cold).
     - CI run of commit 764fe0e (reltol = 1e-4, chgtol = 1e-16, trtol = 1): every run ended, the five former stop cases among them (function 0.163 %, transfer 0.95 % and comparator_delay 0.99 µs at slow_cold, asymmetry seed 10 0.172 %, cmp_offset seed 14 −1.60 mV). The same five decks with the maximum step at ×0.98 and ×1.02 and the stop time at +0.01 % (make robustness): 20 of 20 ran to the end, doc/results/robustness.rst. With chgtol = 1e-15 a 1.5 ms asymmetry deck stopped at channel a's decision (design notes, Timestep too small at comparator decisions).
   * - R10
     - Simulation cost against CI's 120-minute limit: 380 CPU minutes, 932 MOS instances, an
       operating point that falls back to a transient, about 165 points a chop edge.
     - blocks the extracted channel in the unit, and every landing on a 2-core machine
     - Fixed. The comparator's rows run on the channel alone; the unit has 527 MOS instances (932
       before); no series chain is deeper than four units; the quiet channels of the asymmetry and
       start-up benches sit 2 mV above the common mode (R13); reltol = 1e-4 and chgtol = 1e-16
       replace 5e-5 and 1e-17, shown as robust on the stop cases and within a tenth of every
       figure's margin; every bench starts with its comparators' q high, so every operating
       point converges (design notes, Operating point of the lean channel).
     - CI run of commit 764fe0e on a clean clone: 27 min of wall time and 187 CPU minutes, against the 240-minute aim (357 CPU minutes in the lean unit's first CI run), with no "stepping failed" line in any log. Per-bench cost in three states in doc/results/cost.rst; tolerance comparison in doc/results/tolerances.rst.
   * - R11
     - The extracted channel's comparator delay had 4 % of margin at fast_hot (4.80 µs), set by
       the level shift's 40 nA load on zr.
     - risks comparator_delay after any change to the layout
     - Fixed. The level shift compares the buffer output with the buffer's own bias through a pair
       and a common-source stage, each on an 80 nA tail, and the comparator has 74 instances
       instead of 136 (doc/sizing/comparator.rst).
     - signoff/channel.toml in the CI run, extracted channel: 2.99, 2.66 and 3.27 µs at tt, slow_cold and fast_hot (aim 3.3 µs, limit 5 µs).
   * - R12
     - The quiet-input pedestal spreads with a sigma of 3.1 mV over 30 seeds, because the summing
       mirror's pedestal source cannot match three flip-input standing currents after the chopper.
     - transfer at small inputs in production
     - Improved, and still missed. Each rectifier swaps two equal standing sinks between F and
       iout with the chop clock, so its standing current is cancelled inside the channel, and
       the summing inputs' bias and the pedestal source come from one diode with cascodes on vcm
       (review P1 to P6 below, doc/sizing/pedestal.rst). The 2:1 summing mirrors and the IV OTA's
       own offset are what is left. The aims of ±1 mV and ±3 % gate nothing.
     - make mismatch-offset, 30 seeds, extracted channel in the unit at tt: pedestal sigma 1.80 mV (3.9 mV before), 16 of 30 seeds outside ±1 mV (25 before). make mismatch-transfer, 10 seeds, same netlist: 10 mV point sigma 8.6 % with all 10 seeds run (12.8 % in the 5 of 10 that ran before), 9 of 10 outside ±3 %. Both aims missed.
   * - R13
     - Quiet comparators at an exactly balanced input are kicked across at every chop edge, and the
       nominal asymmetry runs take twice the points of a mismatch sample.
     - cost, and quiet-input power and pedestal
     - Fixed in the benches, and wrong in part. In the whole unit at tt (1.5 ms, channel a at 150
       mV, b and c at the common mode) q_b and q_c pulse for 1.3 to 4 µs after every chop edge:
       26 edges with the first comparator and 52 with the lean one, which took the run from 21,176
       to 40,727 time points. A matched long NMOS held on in front of each comparator input, the
       comparator sensing the chopper's isolated nodes, and a vcm MIM of four times the area each
       left the pulses at nearly the same times (design notes, Quiet comparators at the chop
       edges), so the pins' kick is not what decides them: an exactly balanced decision circuit
       is decided by any disturbance. The channel alone with its input at the common mode does
       not pulse at all in 1 ms. A part whose comparator offset exceeds the kick of about 0.8 mV
       sits on one side, so the asymmetry and start-up benches now hold b and c 2 mV above the
       common mode. The pulses had also set the nominal asymmetry: 0.061 % at tt with them,
       0.003 % without. A part whose offset is within the kick pulses as the nominal runs did;
       its asymmetry stays far inside the limit.
     - CI run of commit 764fe0e (doc/results/ci_cost.rst): the nominal asymmetry runs take 25,859 to 26,693 points and the 10 samples 26,319 to 27,005, against 126,754 to 159,102 and 37,703 to 54,602 in the lean unit's first CI run. tones keeps its quiet channels at the common mode in its steps and quiet interval (128,254 points at tt).

Review of the lean comparator plan
----------------------------------

The leaner comparator and its new level shift were reviewed before they were built, by a reader
who got only the specification and the revised plan. The reader worked the cases by hand and with
small simulations of single devices and sub-circuits of the kit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - L1
     - Each preamplifier sink cut to one 2/10 µm unit (20 µm²) puts 1.63 mV of its mismatch at the
       input, for about 1.79 mV in all against the 1.4 mV target.
     - risks comparator_offset_sigma
     - Sinks of two series by two parallel units (160 µm² a side, 4/10 µm units as built), still
       4:1 against a four-deep lift diode; hand budget in doc/sizing/comparator.rst.
     - comparator_offset.sp over 30 seeds at tt: 1.35 mV. CI run, cmp_offset on the channel over
       30 seeds: 1.54 mV, −2.76 to +3.94 mV (limit 2 mV; 1.11 mV with the first comparator on the whole unit).
   * - L2
     - The planned latch-type level shift was to be driven from zo and zb, but zb is the buffer's
       self-bias node and swings only 0.14 to 0.56 V, so the latch never flipped at slow_cold.
     - blocks comparator_delay
     - Built instead: zo is compared with zb by an NMOS pair with a PMOS mirror, followed by a
       common-source stage, each on an 80 nA tail. The follower-driven switches that the revised
       plan named were tried first and leaked at fast_hot (design notes, Comparator).
     - Extracted channel delay in the CI run: 2.99, 2.66 and 3.27 µs at tt, slow_cold and fast_hot.
   * - L3
     - The planned latch drew 66 nA to 1.2 µA static and up to 1.9 µA at an exactly balanced input.
     - risks power
     - Both stages of the level shift are bounded by their tails; two units against one on the zb
       side set the state at balance.
     - comparator_current.sp at an exactly balanced input: 572, 507 and 621 nA for the whole
       comparator at tt, slow_cold and fast_hot. Power row in the CI run: 12.47 µW at tt including a quiet interval with every input at the common mode (limit 15 µW; 9.65 µW with the first comparator).
   * - L4
     - Buffer tails of four 0.5/10 µm units draw about 310 nA at tt, not 100 to 200 nA.
     - minor
     - 0.3/10 µm units, about 200 nA at tt; the budget is restated from simulation.
     - comparator_current.sp: 503 nA at ±20 mV at tt for the whole comparator.
   * - L5
     - A 1.6 µs schematic budget times the 2.1 ratio of extracted to schematic delay gives 3.39 µs,
       over the 3.3 µs aim.
     - minor
     - Schematic budget 1.5 µs; the channel's schematic gives 1.12, 0.99 and 1.23 µs.
     - Extracted channel in the CI run: 2.99, 2.66 and 3.27 µs at tt, slow_cold and fast_hot.
   * - L6
     - A .nodeset cannot set the state of a comparator whose input is exactly balanced at time zero.
     - risks comparator_delay and buffer_startup
     - No .nodeset is used. Benches that start at balance leave the decision circuit at its neutral
       point, with the level shift held by its 2:1 pair; the delay and start-up benches start
       decided.
     - CI run of commit 764fe0e: every operating point converged by gmin stepping, corners and mismatch samples, after the benches were made to start with every q high. buffer_startup 0.66, 1.53 and 0.13 µs; comparator_delay met at every corner.

Review of the pedestal plan
---------------------------

The swapped standing sinks and the summing inputs' own bias were reviewed before they were
built, by a reader who got only the specification and the revised plan (now
doc/sizing/pedestal.rst), and who worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - P1
     - The remaining terms of the budget add to about 1.5 mV of sigma, so about half the seeds
       miss ±1 mV and most miss the 0.57 mV that 3 % of the 10 mV point allows. The plan should
       say so, try the smallest standing current first and name the options left out.
     - blocks the 10 mV aim under mismatch (aims only)
     - Not fixed. The misses are stated against the 10 mV point. 10 nA is kept, since the chopped
       transconductor offset reaches about 6 nA a channel in a 3σ part. The three-state rotation
       and the swapped 1:1 summing mirror are named as left out (doc/sizing/pedestal.rst).
     - make mismatch-offset, 30 seeds, extracted channel in the unit at tt: pedestal −4.02 to +3.87 mV, mean −0.22 mV, sigma 1.80 mV, 16 of 30 seeds outside ±1 mV (missed). make mismatch-transfer, 10 seeds, same netlist: 10 mV point −19.3 to +8.8 %, sigma 8.6 %, 9 of 10 outside ±3 % (missed). Budget in doc/results/pedestal_budget.rst.
   * - P2
     - The flip mirror's copy and the bias units work at other drain voltages than their diodes,
       which leaves a systematic error that grows with the supply and the temperature.
     - risks transfer and the pedestal at the hot corners
     - Fixed. PMOS cascodes with their gates on vcm for the flip copy, the summing inputs' bias
       units and the pedestal source. A flip error is a gain and pedestal error and never
       asymmetry, because every half cycle carries one output direct and the other flipped.
     - make crossings (schematic): residue at isum 22.6 pA in rectifier_dc.sp and 2.3 pA in sum_mirror_dc.sp at ff, 3.6 V, 85 °C with wcs passives, from 151 and 111 pA without the cascodes; every block works at every crossing. Flip ratio 1.001 at tt in the model bench.
   * - P3
     - Switch charge, edge skew and duty error are outside a budget taken with the clock held.
     - risks the pedestal at corners
     - Estimated and simulated. At 4.096 kHz a third of about 1 fC at each edge is about 3 pA a
       channel. The clocks are the unit's complementary phases with 20 ns edges.
     - dc_offset in the CI run of commit de35d13, running clock, extracted channel in the unit: pedestal 0.055, −0.031 and 0.254 mV at tt, slow_cold and fast_hot.
   * - P4
     - At a quiet input the comparator can hold q low, and the flip path's settling may not
       average the square wave.
     - risks the pedestal
     - Checked. With the clock held, q low in one phase is the same circuit as q high in the other,
       because the chopper's output switches and the pass switches swap the same two outputs, so
       the operating-point budget is the same for both. Settling is left to the transient runs.
     - make mismatch-offset (30 seeds, extracted channel in the unit at tt): every seed ran with q where its comparator's own offset puts it, and the spread (sigma 1.80 mV) is that of the budget's operating points (1.75 mV).
   * - P5
     - Two off switches sit between F and iout in every phase and may leak at the fast, hot corner.
     - minor
     - Simulated at the corner.
     - rectifier_dc.sp at ff, 3.6 V, 85 °C with wcs passives: F − S 11.3 mV at rest and a residue of 22.6 pA at isum with the switches in place.
   * - P6
     - The four-unit chains may fail by headroom rather than convergence at slow, cold and 3.0 V.
     - minor
     - Checked. Eight or more series units fail the operating point's Newton iterations in
       ngspice, four do not; the strings keep their headroom.
     - make crossings at ss, 3.0 V, −40 °C: summing mirror ratio 0.500 at 10 nA, 0.028 % change to 70 nA, s at 0.78 V at 70 nA; rectifier symmetry 0.011 %.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R14
     - Documents gave 100 nA into iref, though the benches' 100 MΩ lies across the source, and
       no ripple at nominal, though chop edges leave short excursions on vout.
     - misleads a user
     - README and datasheet reworded.
     - None, words only.

Design notes
============

Each entry is a failure met while the unit was built, with its cause and the fix that was kept.
Figures name the run that showed them. Runs are on the schematic unless an entry says that it
used the extracted channel.

Transconductor
--------------

Output scale
   Two complementary outputs of ±2i from a pair with 75 nA tails cannot be had with six 75 nA
   branches, since an output leg that carries 75 − i needs a second device carrying the same
   current. Fix: each side of the pair is split into two equal halves on a common gate and source
   (150 nA tails). One half feeds an output through a PMOS cascode, the other half goes through an
   NMOS low-voltage cascode mirror into the opposite output, so outa = (75 − i) − (75 + i) = −2i.
   The two merged pairs halve the degeneration resistor to 12 rhigh segments. The transconductor
   draws 330 nA with its bias.

rhigh segment value
   One w = 0.5 µm, l = 100 µm rhigh segment simulates at 324 kΩ at tt with its heads, 471 kΩ at
   slow_cold and 212 kΩ at fast_hot, not the 272 kΩ of the sheet resistance alone. R and Rf are
   sized in segments of the same geometry, so the gain depends on their count only (12 for R,
   16 for Rf).

Pair in triode at slow_cold
   The PMOS cascode gates first came from a two-diode NMOS stack (1.29 V at tt, 1.55 V at
   slow_cold). At slow_cold the pair drains ran out of room and the 150 mV output fell to 1.5 nA
   (gm_dc.sp). Fix: the PMOS cascodes share the low NMOS cascode bias (0.58 to 0.78 V).

NMOS mirror near triode
   The output mirror drains sat at 66 to 90 mV. Fix: W = 8 µm cascodes on a four-deep bias diode,
   which keeps 0.09 to 0.11 V across the sweep at every corner.

Output mirror error under mismatch
   With two 1/5 µm units at 75 nA (moderate inversion) each NMOS output mirror matched to about
   5 %, so the two outputs differed by about 5 nA and the asymmetry spread to 10 % per channel.
   The input-referred error of the transconductor was about 11 mV sigma over 8 seeds of
   gm_dc.sp at tt. Fix: each mirror device is two strings of two 1/10 µm units (strong
   inversion, about 1.4 % at 75 nA), which took it to about 4.5 mV sigma, and the transconductor
   is chopped (see Chopper). The tails (δR/2) and the pair's own offset make up most of the rest.

Mirror drains below Vdsat
   The longer mirrors need about 0.2 V of drain voltage, but the four-deep cascode bias left their
   drains at 0.15 V and the output resistance fell from 9 to 2.8 GΩ (gm_dc.sp). Fix: an
   eight-deep cascode bias diode, 0.19 to 0.22 V on the drains and 19 to 23 GΩ at all three
   corners.

Chopper
-------

Simulation cost of the chop edges
   Every chop edge costs the simulator about 100 to 200 time points, whatever its rise time,
   because each switching transistor's charge must be followed to the charge tolerance. With a
   32.768 kHz clock buffered inside each channel and an XOR of q with the clock steering the
   rectifier, a 0.3 ms run took 87 CPU s against 7.7 s without the clock (4 s an edge), which
   would have made the tones bench several CPU hours. Slower edges (200 ns and 500 ns) and a
   smooth clock without breakpoints changed nothing. Fix, in steps: the chopper takes
   complementary phases clk and clkb from the chip's clock generator, so that no inverter switches
   inside the unit; the demodulation is done by four output switches on the transconductor
   instead of an XOR in the rectifier's drive; the clock is 8.192 kHz; and trtol = 10. The
   tones bench still took about 1,650 CPU s at tt on the schematic.

Simulation cost of the extracted channel
   The extracted channel adds about 700 capacitors, many of them between nets, so each chop edge
   disturbs more nodes: a 0.5 ms run took 56 CPU s against 38 s on the schematic, and the delay
   bench 495 s against 188 s. In a first CI run on a loaded machine the asymmetry runs exceeded
   their 30-minute limit, and the whole run was heading for about 100 minutes. The chop clock was
   halved to 4.096 kHz, which about halves the cost of the edges (the residual of the chopped
   error in one 875 Hz half cycle grows to at most 21 % of d, from 11 %). With the new
   comparator's extraction a 3.5 ms delay run still took over 14 CPU minutes, two of three
   extracted asymmetry samples stopped with "Timestep too small" at 4.64 ms, and the asymmetry
   bench's probe of F has no such name in the flat extraction. The unit's benches are therefore
   back on the schematic, and the extracted channel in the unit stays open.

Timestep too small at comparator decisions
   A charge tolerance of 1e-15 C, or reltol = 1e-3, stopped the whole unit at comparator decisions:
   at the +20 to −20 mV step of dc_offset.sp where all three comparators flip together, and at the
   zero crossings of two of four mismatch seeds of asymmetry.sp. trtol = 30 stopped it at a clock
   edge. Decoupling iref and the comparator's bias gate with MIM capacitors did not help.
   chgtol = 1e-16 with trtol = 10 ran both cases with the first comparator, but the new
   comparator's decision stopped the delay bench at 3.14 ms at tt. chgtol = 1e-17 with trtol = 10
   and then reltol = 5e-5 were kept. The CI run on the committed design then stopped 11 runs with
   "Timestep too small": tones, transfer and delay at slow_cold (2.50, 3.43 and 0.86 ms), five of
   ten asymmetry seeds and three of thirty cmp_offset seeds.

   What was learnt from those 11 runs, each rerun from its own CI deck:

   - Each stop repeats at the same time to six digits, on another machine and with the KLU
     solver, so it is set by the circuit's state and not by rounding.
   - ngspice names iref in every message because iref is its first node, and its convergence
     test names the first node that fails; iref says nothing about the cause.
   - The stops fall at a decision of channel a's comparator (delay, cmp_offset, asymmetry seeds 4
     and 5), at a chop clock edge (asymmetry seeds 2 and 6 at 4.639 ms, the 19th rising edge) and
     at the DC steps of tones.
   - Tolerances do not cure them. On the short cases, none of these ran every case: reltol =
     1e-4, vntol = 1e-5, abstol = 1e-12, itl4 = 50, KLU, cshunt = 1e-16, the trapezoidal method,
     maxord = 1 (too slow to finish) and a 0.2 µs maximum step. trtol = 1e6 and chgtol = 1e-14
     stopped at the first time point.
   - The unit's operating point fails gmin and source stepping, and ngspice falls back to a
     transient. The channel's blocks alone converge, and so do chopper, transconductor and
     rectifier together. The channel fails as soon as its comparator drives the rectifier.
   - Comparator variants each ran some cases and stopped others: 5 fF on zf and zr, a larger switch
     and inverter, 10 fF on dx and dy, no level shift. Buffer input gates at 2 µm instead of
     0.5 µm ran all six short cases. They still stopped the long ones (asymmetry seeds 2, 3 and 6
     at the clock edge, tones and transfer at slow_cold) and the extracted delay bench at
     slow_cold, so they were not kept.
   - Ideal resistors in place of the kit's rhigh ran 6 of 8 cases. Replaced in the chopper alone
     they ran all five cases tried: three decisions, the slow_cold delay and the clock edge. In
     the transconductor alone they ran the three decisions and the delay, but transfer stopped at
     a crossing at 1.14 ms. In the IV feedback they ran none of the three decisions. A DC sweep of one
     segment through zero current shows no kink, so the cause inside the resistor model was
     not found.

   Fix kept: the chopper reaches in and vcm through long NMOS devices held on from vdd. They
   carry no DC current, as the rhigh segments did not. On the CI decks this ran the five decision
   cases. The channel drawn this way passes DRC and LVS, and its extracted delay stays at 4.10,
   3.53 and 4.81 µs. The next CI run, of that design, stopped the same three slow_cold runs at the
   same times (tones 2.499 ms, transfer 3.430 ms, delay 0.859 ms). It stopped only one of thirty
   cmp_offset seeds (seed 14, 0.257 ms), where three had stopped before. It stopped six of ten
   asymmetry seeds, one more than before: seeds 2, 4, 7 and 9 at the chop edge at 4.639 ms, and
   seeds 6 and 10 at the zero crossing at 2.857 ms.

   The stop at the same chop edge in four seeds pointed at the quiet channels b and c, whose
   rectifier flip input fills when its 2 nA standing current is smaller than the transconductor
   output's error (see Pedestal under mismatch). A trial with five times the standing current,
   and no matched pedestal source, ran seed 2 past that edge to 4.8 ms. This trial is not the
   design: without a matched source the extra current would add to every channel's output.
   Fix kept: the flip input's standing current is 10 nA (five replica source units instead of
   one), and the summing mirror's pedestal source has 15 units instead of 3 to match it. Rerun
   from the same CI decks with this change, asymmetry seeds 2, 4, 6, 7 and 9 ran to the end (0.19,
   0.28, 0.42, 0.06 and, for seed 9, see the CI run), and every flip input stayed near 0.62 V
   after start-up in cmp_offset seed 14, where channel c's had filled to 1.9 V before.

   The decision stops stayed. On the same decks with the fix, cmp_offset seed 14 still stopped at
   0.257 ms (channel a's decision circuit leaving balance on the slow ramp), transfer at
   slow_cold at 1.144 ms (all three level shifts tripping together), tones at slow_cold at
   2.500 ms (where all three inputs leave the common mode together), delay at slow_cold at
   2.001 ms, and asymmetry seed 10 at 0.573 ms (channel a's zero crossing). Every one of these is a
   comparator passing through the high-gain middle of its equal-beta decision circuit. Changes
   that only move the trajectory cure single cases and not the set: the transconductor's rhigh
   segments with no mismatch (mm_ok = 0), or gmin = 1e-10, ran cmp_offset seed 14; ideal
   resistors in the transconductor ran seed 14, asymmetry seed 10 and transfer at slow_cold, but
   tones at slow_cold stopped at 2.499 ms and delay at slow_cold at 3.144 ms. abstol = 1e-12,
   reltol = 1e-3 or 1e-5, itl4 = 100, the trapezoidal method and no rshunt all stopped seed 14
   within 0.4 µs of the same time. Holding the quiet channels b and c 0.5 mV off balance in the
   delay deck at slow_cold did not help either (stopped at 0.859 ms), so the quiet comparators,
   which sit exactly balanced at the nominal corners, are not the cause. The rows that have no
   value in the CI run stay in signoff/pending with their best figures.

Kick on the comparator inputs
   The chopper's switches and the transconductor's gate charge kicked in_b by about ±2.5 mV and vcm
   by about +2 mV at every edge (asymmetry.sp with channel a driven), so a comparator at an exactly
   balanced input switched at every edge. Fix: the switches reach in and vcm through one rhigh
   segment each, which cut the kick on in_b to ±0.8 mV, and the vcm decoupling MIM is 40 µm square
   instead of 20 µm. The segments were later replaced by long NMOS devices held on (see Timestep
   too small at comparator decisions): 0.21 to 0.28 MΩ at tt for inputs of 1.5 to 1.65 V
   (operating point of one device), against 324 kΩ for the segment.

Rectifier and summing mirror
----------------------------

Summing mirror ratio drift
   The 2:1 ratio rose from 0.500 to 0.517 at 70 nA because the bottom devices reached triode
   (83 mV drain). Fix: longer, narrower input strings and a higher cascode bias.

Pedestal residue
   Ratios made of series strings against a parallel diode left 39 to 52 pA of standing current
   at isum. Fix: parallel-only unit ratios (20-unit and 10-unit diodes), now 4 to 10 pA
   (sum_mirror_dc.sp).

F − S offset
   The flip input sat 50 to 58 mV below the summing input after the summing strings changed
   and the rectifier's replica did not. Fix: the replica and the standing sink use the same
   strings as the summing input, giving +5 to +11 mV (rectifier_dc.sp).

Pedestal under mismatch
   With the transconductor chopped, the unit offset at ±20 mV stayed within 0.0034 mV over 30
   seeds, but the 0 mV pedestal spread from −1.8 to +10.1 mV (mean 3.1 mV, dc_offset.sp with
   make mismatch-offset, schematic, 8.192 kHz). The flip input carried a standing current of only
   2 nA, and one transconductor output's instantaneous error is a few nA in most seeds, so at a
   quiet input the flip input lost its bias and filled, and at each chop edge the charge on the
   output node moved to the summing input. The error was one-sided. Fix: 10 nA of standing
   current, with a 15-unit pedestal source matched to the three flip copies through the 2:1
   mirrors. The pedestal at tt went from 0.35 to 0.27 mV (dc_offset.sp). A larger standing
   current ends the fill but adds its own mismatch to the pedestal: through the 4.5 MΩ Rf, 1.5 %
   between the 15 nA of flip copies and the pedestal source moves the pedestal by 1 mV. So 10 nA
   was taken, the smallest step that ended the fills seen on the rerun decks.

   Over 30 seeds (make mismatch-offset, schematic, 4.096 kHz) the pedestal now spreads from −5.1
   to +7.9 mV, mean 0.85 mV and sigma 3.1 mV. The one-sided part is gone, but the spread is no
   smaller, and 24 seeds are still outside the ±1 mV aim (open). What is left is the match of
   the 15 nA pedestal source against the three flip inputs' standing currents, which come from
   four different branches of the bias bank. The summing mirror alone leaves 31 pA at tt and
   48 pA at ff, 3.6 V, 85 °C with wcs passives (sum_mirror_dc.sp), because the pedestal source
   has no cascode. Deriving the pedestal from the rectifiers' own bias branches, or a trim, is
   the next step.

Comparator
----------

Self-biased buffer
   A Bazes buffer driven by the decision nodes sat with its NMOS half off while the decision
   nodes were at 0 to 0.65 V, and with the decision circuit lifted to about 1 V its high level was
   only about 2.2 V, so a plain inverter behind it drew 5 to 14 µA, and a starved inverter made
   the delay 11 to 12 µs. For a while a bias-fed PMOS buffer stood in. Fix kept: both tails of the
   self-biased buffer are long strings of 20 units driven from its own output, so it sets its
   own current (about 60 nA at tt). Its output swings only between the tails (about 0.3 to
   2.5 V), so a follower with a 10 nA sink drops it by one Vgs onto a switch with a 40 nA load,
   whose output drives the inverter rail to rail.

Slow preamplifier
   Long diode loads (eight 10 µm units in series) gave a gain of only 4.5 with about 120 fF a
   node, and diode plus cross-coupled loads gave 6.5 with 350 fF and a 9.2 µs delay. Fix: each
   preamplifier load is a matched current sink carrying most of the branch current, with a small
   diode for the rest, so the gain is set by the current split (about 10) and the node is a few
   fF.

Decision circuit wind-up
   With equal β the decision circuit has no differential conductance, so between crossings its
   low node falls into the triode clamp of the cross-coupled device and must unwind at the next
   crossing (3.0 µs at tt). Fix: replica-biased floor clamps that are off at balance and hold the
   low node below it (1.2 µs). A 5 nA or 10 nA clamp reference in the first clamp design made
   the decision circuit a plain low-gain amplifier, so the buffer's own offset took over (rise
   4.8 µs, or q switching before the input crossed).

Preamplifier collapse
   When one side of the pair carried less than its 40 nA sink, that output fell to about 0.05 V,
   and at the next crossing it climbed about 0.5 V within one time step while the regenerative
   stages fired. The whole unit then stopped with "Timestep too small" at the first zero
   crossings of 150 mV inputs, and the comparator alone did so with a 4 µs maximum step. Fix:
   floor clamps on pa and pb, fed from the preamplifier tail and biased by a replica, keep the
   low side within about 150 mV of balance.

Sink reference under mismatch
   Preamplifier sinks fed from their own 20 nA reference drifted against the tail under
   mismatch, giving offsets up to 5.9 mV and inverted trip points. Fix: the sinks mirror the
   lift diode that carries both load diodes, so the split is set by unit ratios alone (sink four
   times the diode).

Rise and fall delay mismatch
   The buffer's pull-up path has two mirrors and its pull-down one, and their DIBL differed, so
   q rose at +29 mV and fell at −14.5 mV of decision swing (rise 3.05 µs, fall 2.16 µs). Fix:
   3 µm lengths in the two series mirrors and 1 µm in the single one (2.21 µs both).

Latch under mismatch
   With 1 µm² decision devices, mismatch made the equal-β quad a weak latch, with up to 5.8 mV
   of trip-point spread and time-step failures at crossings. Fix: 0.7/2.8 µm quad devices,
   a higher preamplifier gain, and 5 nA clamp references that leave a small leak at balance.
   The largest spread over 40 seeds is now 0.31 mV.

Buffer slewing
   A 20 nA buffer tail slewed its output for about 1 µs. Fix: 40 nA tail.

Current at an exactly balanced input
   With its input exactly at zero the first comparator settled at balance, and its output
   inverter drew 23.7 µA at tt (31.4 µA at fast_hot), which the start-up bench showed as about
   50 µA of supply with channels b and c held at exactly zero. Fix: the level-shifting switch and
   its 40 nA load bound the current of the stage at balance. startup.sp at tt now reads 2.79 µA of
   supply with b and c at exactly zero, and tones.sp reads 9.35 µW at tt including a quiet
   interval with every input at the common mode (schematic).

IV converter
------------

Phase margin
   The first compensation (0.8 pF Miller capacitor, 650 kΩ zero resistor) gave 42° at idle, and
   34° without the resistor, because the output pole sat close to crossover and the right
   half-plane zero was not cancelled. Fix: 1.36 pF with 1.3 MΩ (four rhigh segments), 64.8° at
   tt (stability.sp).

Gain too high
   Rf was first 16 segments, sized against a 29-segment degeneration resistor. With the
   transconductor's R at 12 segments the gain came out at 1.18 V/V at tt (transfer.sp). Fix: 14
   segments, 1.036 V/V at tt (tones.sp), with 66.7° of margin left (stability.sp).

Offset against margin
   A two-deep load mirror, tried before the compensation reached its present values, moved the
   mirror pole towards 30 kHz and the margin to 45 to 51°, so the single-unit mirror was kept
   at first (see the next entry for the present design).

Output offset under mismatch
   The OTA's offset was 1.48 mV sigma over 16 seeds of iv_dc.sp at tt, about 7.5 % of the 19.8 mV
   output at 10 mV on three inputs. The single-unit PMOS load (1/10 µm at 10 nA, moderate
   inversion) carried more than half of it. Fix kept: a two-deep load, 1.24 mV sigma over the
   same 16 seeds, for 3° of phase margin (57.9° at fast_hot, stability.sp). The NMOS pair now
   carries most of what remains, and a larger pair loads the inverting node, so the rest is
   recorded as open.

Bias bank
---------

Reference pin held near vdd
   A PMOS common gate held the iref pin a few hundred mV below vdd, so that the source's 100 MΩ
   shunt added a small constant current. Its gate bias came from the bank's own output, and in
   the whole unit the operating point did not converge and left the pin above vdd
   (dc_offset.sp at tt). Fix: iref goes straight into the cascoded diode stack, so the pin sits
   near 1.3 V and the shunt adds about 20 nA at 3.3 V, which every bias scales with.

Simulation
----------

Timestep too small at zero crossings
   The whole unit stopped with "Timestep too small" at comparator decisions, at first wherever
   the comparator's preamplifier had collapsed (see above), and afterwards still at slow_cold with
   a 2 µs maximum step in the asymmetry bench, where all three comparators regenerate at once.
   ngspice names the node iref in every such message, but decoupling iref and the mirror gate
   line with 0.6 pF each changed nothing, and a dump of the last time points showed the decision
   nodes regenerating. Fix: reltol = 1e-4, abstol = 1e-14, chgtol = 1e-17 and a 1 µs maximum
   step in the transient benches (0.5 µs in the delay bench). A larger step or the default
   tolerances failed at one corner or another.

Slow runs at slow_cold
   At slow_cold every time point cost about four times as much as at tt (113 against 27 ms in
   a 0.6 ms delay run), and the tones bench took over 17 CPU minutes. rusage showed 233 of the
   283 s in matrix factorisation, with the sparse solver re-pivoting at almost every iteration.
   Fix: rshunt = 1e13 in every transient bench, a 10 TΩ leak from each node to ground (at most
   0.36 pA a node), which took the factor time of a 2.5 ms asymmetry run at slow_cold from
   minutes to 6 s. A 1 TΩ shunt was as fast but raised the 0 mV pedestal of dc_offset.sp from
   0.08 mV to 0.39 mV, and 100 TΩ was slow again.
   Looser pivot thresholds (pivtol = 1e-20, pivrel = 1e-5) were as fast but less robust, and
   KLU was slower than the default solver at tt.

Operating point of a latch at balance
   A delay bench that started its sine at zero left the comparators exactly at balance at the
   operating point. With a decision circuit of unequal β (the planted fault) the operating point
   failed, the transient started from a wrong state, and the run stopped at 46 µs. Fix: the
   delay stimulus starts at its positive peak, so the comparator is decided at time zero.

Mismatch samples at a 1 µs step
   Two of the 30 fixed-seed samples of cmp_offset.sp (seeds 10 and 14) stopped with "Timestep too
   small" at a 1 µs maximum step. Fix: 0.5 µs in that bench. All 30 samples then ran in CI
   (sigma 1.03 mV). In some samples the operating point still converged only through ngspice's
   transient fallback, which the sign-off run notes.

Planted fault that crashed
   The first unequal-β fault put a second unit in parallel with one cross-coupled device. Its
   hysteresis exceeded the 10 mV input, and the delay transient stopped with "Timestep too small"
   at 0.91 ms, which is a crash and no catch. The fault kept puts the second unit in series
   (half the β), and the delay bench then shows the missed decision. The delay measurement
   reports a decision that the output misses until the next opposite input crossing as a delay of
   at least that time (571 µs at 875 Hz), instead of failing the run.

Duplicate tolerance option
   A reltol given both in the configuration and in each deck made the operating point fail its
   gmin and source stepping, and the transient then started from a wrong state. Fix: the
   tolerances are given once, in the benches.

Channel layout
--------------

The runs of this section are on the channel drawn by ``layout/channel.py`` and extracted by
``signoff extract``, with the bench ``tb/channel_delay.sp``.

Trunks at the edge of the channel
   The first floorplan joined rows through Metal3 trunks in a strip right of every row, so each
   track ran to the edge of the channel. The comparator's preamplifier and decision nodes then
   carried 100 to 135 fF of wiring, against the 3 to 5 fF that the schematic estimates, and the
   delay was 15.3 µs at tt. Fix: each trunk sits at the free slot nearest the middle of its
   pins, the preamplifier pair is split over two rows (A B B A under B A A B) above its loads,
   and the gm stage, the decision quad and the buffer share one row beside the pair. pa and dx
   now carry 23 and 18 fF, and the delay is 4.3 µs at tt (2.24 µs on the schematic).

Adjacent tracks of a differential pair
   pa and pb ran on neighbouring tracks and coupled by 13 fF, which counts twice for a
   differential signal. Fix: a supply or bias track lies between pa and pb, dx and dy, and zo and q.

Chop kicks counted as input crossings
   At every chop edge the pins take a kick of a few ns. Near a zero crossing each kick crossed
   zero, and the delay measurement read a missed decision of 397 µs. Fix: the bench writes the
   filter bank's own voltages ahead of the 50 kΩ as its in and vcm columns.

Time step at the cascode's own well
   With looser tolerances (reltol = 1e-3, trtol = 30) the extracted channel stopped with
   "Timestep too small" at p2b, the source of a PMOS cascode that has its own well, when the
   rectifier swapped. The present tolerances (reltol = 1e-4, chgtol = 1e-17, trtol = 10) run
   every corner.

Rules met on the way
   The first DRC runs failed the latch-up rules (LU.a, LU.b), so a tie is placed every 24 µm
   along a row and at the end of every well. Ring contacts overlapped at the corners (CntB),
   so the vertical sides leave the corners to the horizontal ones. A dummy with L = 0.4 µm put
   three vias of one net 0.2 µm apart (V1.b), so close pins of one net share a via through a
   Metal1 bridge. A track with its only pin under its trunk was below the Metal2 area (M2.d),
   so every track is at least 0.8 µm long.

Estimated wire loads in the drawn schematics
   LVS refused the channel's schematic while the chopper, transconductor, comparator and
   rectifier held the kit's ``cparasitic`` wire loads, because no layout can match an ideal
   element. Fix: a drawn block loses its estimated wire loads, and the unit's benches simulate the
   extracted channel instead. LVS then matches, and the planted layout fault is caught.

Slow level shifter after extraction
   The first drawing of the new comparator buffer gave 5.55, 4.84 and 6.28 µs at tt, slow_cold and
   fast_hot. The shifter's four 40 nA load units sat in another row, reached by a trunk and a
   52 µm track, and zr carried 23 fF of wiring. Fix: the load is drawn as one 4 µm wide device
   beside the inverter, and zr, zf and zo share the lowest tracks with nets whose spans do not
   overlap. zr now carries 5.2 fF and the delay is 4.10, 3.53 and 4.81 µs.

Time step at the rectifier's F node
   Moving dy to a track with no neighbours cut the delay to 3.23 µs at tt, but the slow_cold
   transient then stopped with "Timestep too small" at the rectifier's F node at an input
   crossing, twice. The drawing was taken back to the passing one, so fast_hot keeps only about
   4 % of delay margin.

Extracted channel in the unit (open)
   With the drawn channel's layout key in signoff/energy.toml (``[[cell]]`` channel, capacitance
   only), every bench of the unit simulates the channel extracted and the other blocks on their
   schematics. The asymmetry bench's probe of F became ``xdut.xch_a.xrec_f``, because the flat
   extraction renames x1/n to x1_n, and the model bench took the channel's blocks from their
   schematics where the netlist holds the channel flat. The model bench ran at tt (agreement
   0.035 %, ``signoff sim``). In the CI run of commit d3d754c, stopped after 66 minutes:

   - transfer gave 1.52, 1.03 and 2.53 % at tt, slow_cold and fast_hot (1.13 %, stopped and
     2.08 % on the schematic), so the slow_cold transfer run that stops on the schematic ran;
   - tones stopped at slow_cold at 2.500 ms, as on the schematic;
   - asymmetry gave 0.086 % at fast_hot, and 0.154, 0.118 and 0.035 % in mismatch samples 1 to
     3, each run in about 18 minutes, but the runs at tt and slow_cold exceeded their 60-minute
     limit with no figure. ``make mismatch-asymmetry`` on the same netlist gave 0.035 to 0.295 %
     in the 8 seeds that finished before it was stopped to free the machine.

   A run of this bench at tt in an earlier session gave 0.397 %, against 0.036 % on the
   schematic, with the positive half cycle's mean 0.8 % below the negative one's in every period.
   The extracted coupling of q to the rectifier's nets accounts for a charge per swap far below
   what that needs, and the cause is not yet shown. One candidate: at the nominal corners
   channels b and c sit exactly at the common mode, with no offset to hold their comparators on
   one side, so the coupling from channel a may keep them deciding at its swaps and put a part
   at channel a's frequency into the quiet channels' pedestals; every mismatch sample has
   offsets. The time-outs themselves need no such cause: on the schematic, in the CI run of
   commit 4fe4043, asymmetry took 1,956 s at tt against 940 s for mismatch sample 1, so the
   nominal runs cost twice a sample there too, and the extracted runs at tt and slow_cold spent
   their first 31 minutes beside another job. Next steps: the asymmetry bench with q_b and q_c
   probed at tt, and a limit for the extracted asymmetry runs set from a run alone on the
   machine. The unit's rows stay on the schematic until then.

Model
-----

Transimpedance beyond the output's range
   At slow_cold (3.0 V, Rt 6.6 MΩ) the IV converter's output reaches its limit near
   vout − vcm = 1 V within the 0 to 300 nA sweep of the model bench's IV deck. A cubic fitted over
   the whole sweep bent the small-signal part, which showed as a false 31.6 mV offset and a
   4.07 % model error. Fix: the model keeps the swept table, so it sees the limit only where a
   signal reaches it, and takes Rt and the offset from the first 100 nA. The error is now
   0.064 % (model bench, slow_cold).

Comparator edge ahead of the input crossing
   At fast_hot the comparator's −16 µV offset put q's rising edge 2.8 µs ahead of the 0.5 mV
   input crossing, and the delay measurement, which searched only after the crossing, reported
   a missed decision. Fix: the q edge is looked for between the neighbouring input crossings, so
   a negative delay is measured, and the offset and skew are fitted from the rise − fall delays
   against 1/slope.

Dynamic range below the stretch row (open)
   The model counts the whole-band output noise (a .noise estimate, 1 Hz to the IV converter's
   −3 dB frequency, 0.42 mV rms at tt) in the error of each amplitude, because the detector
   behind the unit compares the instantaneous vout. That puts the lower end of the 10 % range
   near 4 mV, and the range at 37.3, 37.3 and 35.7 dB at tt, slow_cold and fast_hot against the
   40 dB stretch row. With offsets and the pedestal alone it is 43.5 dB at tt. Noise taken on the
   period mean instead would meet the row, but the detector does not average, so the whole-band
   figure is kept.

Model-moving fault
   A flip mirror output with one of its two units left out was tried first. It moves the model
   (flip ratio 0.50, gain 1.035 to 0.576 V/V, pedestal −40.7 mV at tt) but no row that runs clean
   at every corner catches it: each half cycle carries the selected output and the flipped
   unselected one, so a flip error is a gain and pedestal error, never asymmetry, and the
   transfer row that would see it has no figure at slow_cold. The planted fault is therefore the
   Miller capacitor of the IV converter connected to x instead of behind its nulling resistor
   (tests/faults/miller_cap_on_x.patch). It moves the model's output band from 58.8 to 72.8 kHz,
   its output noise from 0.42 to 0.58 mV rms and its dynamic range from 37.3 to 35.7 dB at tt,
   and stability.sp gives 41.9, 39.6 and 43.7° of margin at tt, slow_cold and fast_hot against
   the 45° of output_stability (63.1° at tt without it).

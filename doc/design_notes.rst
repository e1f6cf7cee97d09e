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
   For two landings ngspice stopped some whole-unit runs with "Timestep too small" at comparator
   decisions: tones, transfer and delay at slow_cold, asymmetry seed 10 and cmp_offset seed 14
   in the CI runs of commits a2240f2, 4fe4043 and a3ed4dd. Tolerance sets, gmin, ideal
   resistors in the chopper or transconductor, off-balance quiet channels and comparator variants
   each cured single cases and never the set, and every stop repeated at the same time to six
   digits.

   The cause was found by saving every node of the cmp_offset seed 14 deck up to the stop. With
   trtol = 10, ngspice took a 0.5 µs step across the regeneration of channel a's decision
   circuit. The kit's PSP model has no voltage limiting in ngspice, so one Newton update took the
   level shift's zr node, the drain of a switch against a 40 nA load, to about −30 V. ngspice
   retries a rejected step from that failed iterate and not from the last accepted solution, so
   each retry started further away, reached 1e7 V and NaN, and the step fell to its minimum.
   "Trouble with node iref" only names the first node of the matrix. Whether a given run stopped
   depended on where the step edges happened to fall: with trtol = 10 the same deck stopped with a
   maximum step of 0.5 or 0.51 µs and ran with 0.49 µs. That is why tolerance and circuit trials
   cured single cases.

   Fix kept: trtol = 1 in every transient bench (tb/common.inc, tb/channel.inc and through
   them the model bench), so the local truncation error shrinks the step before a regeneration
   instead of stepping across it. On the seed 14 deck this ran to the end with the maximum step
   at 0.49, 0.51 and 1 µs and with the stop time moved by 0.01 %, and so did seeds 3, 5 and 10,
   at 1.6 to 1.8 times the time points. The comparator was then rebuilt so that no node's edge
   hangs on a weak source (see Comparator), and the former stop cases are rerun on the present
   design with the maximum step at ×0.98 and ×1.02 and the stop time at +0.01 %
   (``make robustness``, doc/results/robustness.rst).

   Looser tolerances were then tried on a 1.5 ms asymmetry deck of the whole unit at tt (b and
   c 2 mV above the common mode, trtol = 1), where channel a decides at 0.572 ms. With
   reltol = 1e-4, abstol = 1e-13 and chgtol = 1e-15 ngspice stopped there with "Timestep too
   small", so a hundredfold looser charge tolerance undoes the cure. With reltol = 1e-4,
   abstol = 1e-14 and chgtol = 1e-16 the deck ran to the end, also with the maximum step at
   ×0.98 and ×1.02 and the stop time at +0.01 %, with 30 % fewer time points (7,122 against
   10,194) and the output within 0.03 mV of the tighter run. reltol alone saved 15 %, chgtol
   alone 17 % and abstol = 1e-13 alone 6 %. reltol = 1e-4, abstol = 1e-14 and chgtol = 1e-16
   are kept in every transient bench. The former stop cases were rerun with them, each also with
   the maximum step at ×0.98 and ×1.02 and the stop time at +0.01 %, and every run ended
   (doc/results/robustness.rst). Two whole runs of signoff/energy.toml with the benches of commit
   5d969a4, one with each set of tolerances, differ by less than a tenth of each figure's margin
   (doc/results/tolerances.rst). The largest shares of that tenth were model_dynamic_range at tt
   (0.008 dB against 0.090 dB) and transfer at fast_hot (0.0017 points against 0.105).

Start of the tones with the comparators at balance
   On the lean unit the tones bench stopped with "Timestep too small" at 2.49993 ms at tt and
   2.49914 ms at slow_cold, with ngspice's message naming iref. The last 30 µs of every node
   before the stop showed all three comparators exactly at balance after the 0.4 ms quiet
   interval: dx = dy, zo within 0.5 mV of zb, and the level shift's zr at 1.85 V, in the middle of
   its swing. The tones were switched on with u(time − 2.5 ms), which sets no breakpoint, so a
   1 µs step straddled their start while every stage of three comparators sat in its high-gain
   region. Fix: a PWL gate multiplies the tones, and its corner at 2.5 ms is a breakpoint. A
   3 ms run of the same deck then ran through 2.5 ms at tt and slow_cold. The tones themselves
   are unchanged (the gate rises in 0.1 µs while every sine is within 35 µV of zero).

Quiet comparators at the chop edges
   With channel a at 150 mV and b and c exactly at the common mode (the asymmetry stimulus, 1.5 ms
   of the whole unit at tt), q_b and q_c pulse for 1.3 to 4 µs after every chop edge, both at the
   same times: 26 pulses with the first comparator (21,176 time points), 52 with the lean
   one (40,727 points), against none for channel a between its crossings. On the channel alone
   with its input exactly at the common mode q does not move in 1 ms. Three trials on the unit
   each left the pulses at nearly the same times: a long NMOS held on in front of each comparator
   input (first comparator), the comparator taking its inputs from the chopper's isolated nodes
   ri and rc (48 pulses), and a vcm MIM of 80 µm instead of 40 µm (42 pulses). So the pins' kick
   is not what decides them. An exactly balanced equal-β decision circuit has no preferred side,
   and any disturbance at an edge decides it. A part with any offset, or a mismatch sample, sits
   on one side.

   The pulses also moved the figure. Each one swaps a quiet channel's rectifier for a few µs,
   and the nominal asymmetry at tt was 0.061 % with the pulses against 0.0030 % without them
   (the lean unit's first CI run with b and c at 1.5 V, and a whole run of the benches of commit
   5d969a4 with b and c at 1.502 V, both with reltol = 5e-5 and chgtol = 1e-17). Both are far inside the 1.5 % limit, and a
   part whose comparator offset is within the chopper's kick of about 0.8 mV will show the
   larger one.

   Fix in the benches: in the asymmetry and start-up benches b and c sit 2 mV above the common
   mode, as a quiet band's own offset would hold them. The 1.5 ms deck at tt then took 10,194
   time points instead of 42,347, with no pulse on q_b or q_c. Their output adds about 4.5 mV to
   both half-cycle means of about 104 mV, which lowers the asymmetry ratio by about 4 % of
   itself. They sit above and not below the common mode because the operating point fails with
   a comparator's q low (see Operating point of the lean channel). The tones bench keeps its
   quiet channels at the common mode, because its steps are read against the quiet interval
   and that interval is the comparators' worst case for current.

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

Standing sinks swapped by the chop clock
   The pedestal's spread came from the match of the summing mirror's 15 nA pedestal source
   against three standing currents made in other branches (the bias bank's rectifier and
   summing branches, each rectifier's replica source and sink, the flip mirror and the 2:1
   mirrors). make pedestal-budget on the circuits of commit 67a58aa put 1.8 mV of sigma on the
   sinks and their replica, 1.6 mV on the bias bank's summing branch, 1.9 mV on the summing
   strings and 1.0 to 1.1 mV each on the flip mirror and the IV OTA (3.3 mV in all). Fix: two
   equal sinks that the clock swaps between F and iout, so each channel's standing current is
   taken back out of iout inside the rectifier, and a 10 nA bias for each summing input from
   the summing mirror's own diode, which also gives the pedestal source. The summing strings
   are now 4 × 2/10 µm and the flip mirror strings of 2 × 8/10 µm. The budget's sigma fell to
   1.75 mV with the cascodes below (doc/results/pedestal_budget.rst). What is left is the 2:1
   summing mirrors (1.0 mV) and the IV OTA's own offset (1.1 mV), which no swap with a two-phase
   clock removes. On the extracted channel in the unit (make mismatch-offset, 30 seeds at tt)
   the pedestal now spreads from −4.02 to +3.87 mV, sigma 1.80 mV, with 16 seeds outside the
   ±1 mV aim (open, signoff/pending), and the 10 mV point of the transfer (make
   mismatch-transfer, 10 seeds) from −19.3 to +8.8 %, sigma 8.6 %.

Flip mirror swapped by the clock
   The first version of that fix also swapped the flip mirror's diode and copy at every edge.
   Its two drains then moved between fd (about 2.5 V) and iout (about 0.9 V), and the charge
   that each edge put into iout gave a systematic pedestal of 1.26 mV at tt (dc_offset.sp,
   schematic), against 0.15 mV without the swap. That version also stopped the transfer bench
   at tt with "Timestep too small" at 4.639 ms, on a chop edge. The stop was not traced further,
   because the swap was dropped for its charge. Fix: a fixed flip mirror with four times the
   area, whose error times 10 nA is now the rectifier's only first-order term (0.4 mV in the
   budget).

Bias units at unequal drain voltages
   With the summing inputs biased from the summing mirror's own diode, the residue at isum
   reached 111 pA at ff, 3.6 V, 85 °C with wcs passives (sum_mirror_dc.sp, make crossings), and
   the rectifier's bench 151 pA, against the blocks' own 40 pA bound. The bias units' drains sat
   at S (about 0.45 V), the pedestal source's at isum (1.5 V) and the flip copy's at iout, so each
   copy differed from its diode by its own drain voltage, which grows with the supply and the
   temperature. Fix: PMOS cascodes with their gates on vcm for the bias units, the pedestal
   source and the flip copy, which puts every one of those drains near vcm + 0.8 V. The residues
   are now 2.3 and 22.6 pA at that crossing, and every block works at every crossing.

Larger IV OTA for its offset
   After the swap the IV OTA's own input offset was the largest term of the pedestal budget
   (1.1 mV). Load strings of 4 × 2/10 µm in place of 2 × 1/10 µm took it to 0.84 mV, and a pair
   four units deep in addition to 0.69 mV (pedestal operating points, 30 seeds). The phase margin
   at fast_hot fell from 57.9° to 49.5° and 42.5° (stability.sp, schematic), because the larger
   load moves the mirror pole down and the larger pair loads the summing node. Neither change was
   kept, so the OTA's offset stays in the pedestal.

Short cascode diode
   The cascode gate's diode was cut from ten units in series to four, since longer chains fail
   in the operating point. At 10 nA through 0.3/10 units, vbc fell by 13 to 28 mV, the top units
   of the input strings left saturation at 70 nA, and at tt the ratio there rose from 0.5016 to
   0.5027 while the output resistance at isum fell by a third (sum_mirror_dc.sp). Fix: 15 nA
   through 0.35/10 units, which puts vbc within 12 mV of its earlier value at every corner. The
   ratio at 70 nA is now 0.5013 at tt.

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

The entries below belong to the lean comparator, which replaced the one above. Its runs are
the block benches on the schematic unless an entry names the extracted channel, and its sizes
are in the sizing record Comparator sizing.

Long series strings
   The first comparator had 136 MOS instances, and its 16-unit lift diode, 20-unit buffer tails
   and 8-unit clamp reference gave NaN in the operating point's Newton iterations. Fix: fewer,
   larger units with the same ratios, and no string deeper than four units. Each sink is two
   series by two parallel units against a four-unit lift, the preamplifier pair two 8/10 µm
   units a side and the clamp reference four units (5 nA). The comparator now has 74 instances.

Clamps gated by the opposite decision node
   Floor clamps on dx and dy gated by the other node, with no reference, held the low node
   only a threshold below the high one. The decision swing was then 0.61 to 1.33 V at tt, and the
   buffer drew 680 nA in one state and 77 nA in the other. Fix: the replica-biased clamps were
   kept. A two-unit (10 nA) reference made the decision circuit a plain amplifier again, and q
   fell 1.8 µs ahead of the input crossing at tt, so the reference has four units. On pa and pb,
   where the swing does not matter, the clamps are gated by the opposite output and need no
   reference.

Buffer current with four-unit tails
   With four 0.5/10 µm units in each tail the buffer drew 310 nA at tt and the comparator about
   600 nA. Fix: 0.3/10 µm units, the narrowest that the kit allows. The buffer draws 200 nA and
   the comparator 490 to 500 nA at tt, and the delay grows by 0.03 µs.

Followers on the buffer output
   The buffer output zo swings between the tops of its tails, and its high level is 0.9 V below
   vdd at tt and 1.4 V at fast_hot. A PMOS follower lifts it by only about 0.8 V, so a pull-up
   switch driven that way stayed partly on at fast_hot (12 nA at +20 mV), and its slow turn-off
   against the pull-down made the rise 3.5 µs. With equal limiters on both switches, zr also
   sat in mid-supply at an exactly balanced input, where the output inverter drew 3.6 µA at tt
   and 38 µA at fast_hot. Switches gated by zo directly tripped at an NMOS threshold, about
   0.7 V, far below the buffer's balance level zb (1.35 V at tt). Near a crossing zo moves
   slowly, so q rose 4 µs before the input crossing and fell 5 µs after it. Fix: zo is compared
   with zb itself by an NMOS pair with a PMOS mirror on an 80 nA tail. A third buffer branch
   gated by dx, tried as a complementary output, does not swing, because it copies zb.

Low level of the level-shift pair
   The pair's output cannot fall below its tail node, which sits 0.5 to 0.9 V above vss, and the
   output inverter on it drew 2 µA at tt and 12 µA at fast_hot with q high. Fix: a common-source
   PMOS stage with an 80 nA tail between the pair and the inverter. The zb side of the pair has
   two units against one on zo, so at an exactly balanced input the stages settle with q low and
   draw only their tails (572 nA for the comparator at tt).

Offset of the lean preamplifier
   With 2/10 µm sink units and 1/5 µm diodes the sigma over 30 seeds was 1.43 mV. The sinks
   carry eight ninths of each side at about the pair's gm/ID, so their mismatch reaches the input
   almost one to one. Fix: 4/10 µm units in the sinks and the lift, and 2/5 µm diodes. The sigma
   is now 1.35 mV, and the delay grew by about 0.05 µs.

Extracted delay at fast_hot
   With 60 nA in the level-shift pair and 40 nA in the common-source stage, the extracted channel
   gave 3.18, 2.83 and 3.48 µs at tt, slow_cold and fast_hot. The rise of q waits for both tails
   in turn. Fix: four units in each tail (80 nA), which gave 2.91, 2.58 and 3.20 µs, and 3.00,
   2.67 and 3.28 µs once the buffer tails were narrowed.

Adjacent tracks of the preamplifier outputs
   In the first drawing of the lean comparator pa and pb were on neighbouring tracks (10 fF
   between them) and pb beside pl (7 fF). Fix: vss lies between pa and pb in the load rows, and
   the sinks and the pair are drawn A B over B A with their drains in the middle.

Narrow tail units joined at the device
   Joined on Metal2 at the device, the 0.3 µm buffer tail units left less Metal1 than M1.d
   allows at 12 places. Fix: they are joined through tracks in their rows.

Operating point of the block benches
   The block benches start at an exactly balanced input or close to it. At slow_cold the
   operating point failed gmin and source stepping and fell back to a transient one in the delay,
   offset and current benches (the first comparator did so at tt and slow_cold in the delay
   bench). Fix: rshunt = 1e13 in the block benches, as in the unit's, after which every
   operating point converges by gmin stepping.

Time step in the channel's delay bench
   On the channel's schematic the delay bench stopped with "Timestep too small" at 3.14 ms at
   slow_cold, at a decision, with trtol = 10. Fix: trtol = 1, as in the block benches, which
   ran every corner (0.99 to 1.23 µs) in about a minute each.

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

Single-unit input pair
   A pair of one 16/10 unit a side, with the same gate area as the pair of 4/10 units two wide
   and two deep, lost 3.3 to 3.8 dB of large-signal gain (82.1 dB at fast_hot, iv_dc.sp),
   because the pair's length was halved. Fix: two 8/10 units in series a side, which gives the
   same length and area with half the instances. The gain is 85.4 dB at fast_hot and the phase
   margin 57.0° (stability.sp).

Bias bank
---------

Reference pin held near vdd
   A PMOS common gate held the iref pin a few hundred mV below vdd, so that the source's 100 MΩ
   shunt added a small constant current. Its gate bias came from the bank's own output, and in
   the whole unit the operating point did not converge and left the pin above vdd
   (dc_offset.sp at tt). Fix: iref goes straight into the cascoded diode stack, so the pin sits
   near 1.3 V and the shunt adds about 20 nA at 3.3 V, which every bias scales with.

Single-unit sinks under mismatch
   A single 4/10 unit in place of each 20 nA string of two 2/10 units kept the gate area, but at
   four times the W/L it runs deeper in weak inversion, where gm/ID is higher. Over 30 mismatch
   samples at tt the outputs spread by 2.21 % sigma against 1.84 % before (bias_dc.sp with every
   output printed). Fix: 8/10 units, 1.72 %.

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

Planted fault that no longer reached the simulation
   In the first CI run with the channel's layout key in the unit (commit 7fc5dab) the planted
   fault unequal_beta left comparator_delay passing, and signoff failed the faults check. The
   patch changed only circuits/comparator.spice, but every bench of the unit now simulates the
   extracted channel, which the patch never touched. Fix: the patch changes the layout script
   in the same way (a second unit in series with the cross-coupled device on dx) and the fault
   rebuilds the layout, so LVS still matches and the extracted channel carries the fault. With
   it the comparator never decides within the delay bench (571 µs at every corner, extracted).

Channel block bench out of date
   tb/blocks/channel_tran.sp still gave the channel nine nodes after the channel gained its
   chop clock ports, so it no longer ran, and nothing in CI or make crossings read it. Fix: the
   deck drives clk and clkb from the chop clock of the unit's benches and feeds no standing
   current into the idle summing inputs, which now bias themselves.

Operating point of the lean channel
   With the lean comparator the channel's operating point at a negative input fails gmin
   stepping and converges only by source stepping, and in a transient bench source stepping can
   fail too, so ngspice falls back to a transient operating point. On the channel alone at tt the
   operating point converged by gmin stepping at 0, +1, +10 and +15 mV and not at −1, −10 and
   −15 mV; with ngspice's debug prints the first node to go NaN is the input pin. The first
   comparator with the new transconductor converged at −15 mV, the lean comparator with the old
   one did not. A .nodeset of q, zo, dx and dy, a .nodeset of the level shift's nodes, a 5 nA
   keeper on the level shift's mirror and itl1 = 400 each left it failing, and so did
   gminsteps = 100, gmin = 1e-11 or 1e-14, gminfactor = 2 or 100, noopiter, rshunt = 1e11 and a
   .nodeset of all 81 nodes of the channel at their solved values.

   Two trials narrow it down. The comparator alone converges at −15 to +15 mV, and the channel
   converges at −1 mV with q held by a source at either rail. So the continuation fails where q
   must cross to its low state while it drives the rectifier, and ngspice's rhigh models in the
   transconductor report voltages beyond their range on the way. A .nodeset of all 123 nodes of
   the bench at their solved values does converge at once, but such a list holds for one input,
   corner and sample only, so it is not used.

   The benches therefore start with every q high. The comparator offset sweep starts at +15 mV
   and falls first, which took the cmp_offset samples from 29 of 30 fallbacks to none (same
   offsets within 0.003 mV). In the asymmetry bench, with b and c 2 mV above the common mode and
   channel a starting at the common mode, 4 of the 10 samples still fell back: in two channel
   a's own offset set q_a low, and in two channel c's offset exceeded the 2 mV (operating points
   of those four samples with the inputs held). Every input of that bench now starts 20 mV
   higher and drops to its signal at 50 to 60 µs, inside the settling period, and all four
   converged by gmin stepping. The circuit's own continuation through a decision is not fixed,
   so a bench that starts a comparator below its threshold must start it high in the same way.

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
``signoff extract``, with the bench ``tb/delay.sp``.

Trunks at the edge of the channel
   The first floorplan joined rows through Metal3 trunks in a strip right of every row, so each
   track ran to the edge of the channel. The comparator's preamplifier and decision nodes then
   carried 100 to 135 fF of wiring, against the 3 to 5 fF that the schematic estimates, and the
   delay was 15.3 µs at tt. Fix: each trunk sits at the free slot nearest the middle of its
   pins, the preamplifier pair is split over two rows (A B B A under B A A B) above its loads,
   and the gm stage, the decision quad and the buffer share one row beside the pair. pa and dx
   now carry 23 and 18 fF, and the delay is 4.3 µs at tt (2.24 µs on the schematic).

Clock trunks across the comparator
   With the sinks on the chop clock, the first redraw kept the rectifier above the comparator,
   so the clk and clkb trunks ran from the chopper across the comparator's rows and coupled
   about 0.9 fF into its buffer node zb and 0.6 fF into zs and shift. In the whole unit the
   extracted dc_offset bench took 8,404 time points at tt against 5,153 on the schematic, and
   134 against 64 s. Grounding the channel's coupling capacitors group by group, with the same
   total on each net, found the cause: with only the clocks' couplings to those comparator
   nodes grounded it took 4,586 points, and with any other group grounded 8,300 to 9,200. Fix:
   the rectifier is placed between the transconductor and the comparator, so the clocks never
   reach the comparator. The extracted bench now takes 4,818 points and 70 s at tt.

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

Trunks moved by the smaller rectifier
   With the former comparator in place, redrawing the transconductor and rectifier with fewer
   units made their rows shorter, and each Metal3 trunk, which sits at the middle of its pins,
   moved with them. q's trunk moved from beside the comparator's buffer to across its rows
   (x = 231 µm to 93 µm) and coupled into its bias and decision nodes. The first 0.3 ms of the
   extracted delay bench at tt then took 2,471 accepted and 706 rejected time points against
   1,167 and 166, and the delay runs ran past their limit. The lean comparator's rows moved the
   trunks again, and with it the extracted channel runs each corner's delay bench in about
   three CPU minutes (signoff/channel.toml in the CI run).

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

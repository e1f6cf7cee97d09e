Pedestal path sizing
====================

At a quiet input every channel still carries standing current, because the flip input F must
keep its common-gate device on and the summing input S must keep its diode on under the
transconductor's chopped offset. Whatever part of that standing current reaches isum and is not
taken back out exactly appears at vout as a pedestal, about 4.5 mV for each nA at isum. The
10 mV point of the transfer is 19.1 mV of output on three channels, so 3 % of it is 0.57 mV.

How the standing currents flow
------------------------------

F's standing current is 10 nA. In the first landing a single sink pulled it out of F, the flip
mirror copied it into iout, and a 15 nA pedestal source in the summing mirror took its half back
out of isum. That source, the sink, the replica that sets the sink, the rectifier's bias branch,
the flip mirror and the 2:1 summing mirror each had to match the others, and they came from
different bias branches. Over 30 seeds the pedestal's sigma was 3.1 to 3.9 mV.

The present path uses two rules.

1. Each channel's F standing current is cancelled inside the rectifier. Two equal sinks SA and
   SB, both copies of the replica, are swapped by the chop clock between F and iout. In one phase
   SA holds F and SB takes the flip copy back out of iout, and in the other phase the roles
   change. Over a clock period the residual at iout is the flip mirror's own error times 10 nA.
   The sinks' absolute value and their mismatch drop out to second order, and so do the replica,
   the rectifier's bias unit and the bias bank's rectifier branch.
2. The bias that keeps S on is drawn from the summing mirror's own diode. Two 5 nA units feed
   each S (10 nA), and three units of the same diode form the 15 nA pedestal source. The bias
   bank's summing branch then scales both alike and drops out, and only unit mismatch and the
   2:1 ratio of each mirror are left.

F and S sit within 12 mV of each other at rest at every crossing (rectifier_dc.sp), so the sink
switches move little charge. At 4.096 kHz a 0.5/0.45 µm switch's charge of about 1 fC, a third
of it left at each edge, gives about 3 pA a channel. The flip mirror itself is not swapped.
Swapping it would move its two drains between fd (about vdd − 0.8 V) and iout (about 0.5 V) at
every edge. That charge gave a systematic pedestal of 1.26 mV at tt in the dc_offset bench,
against 0.15 mV without the swap (schematic). The flip mirror is given four times the area
instead.

The flip copy, the summing inputs' bias units and the pedestal source each have a PMOS cascode
whose gate is on vcm, so their drains all sit near vcm + 0.8 V. Without the cascodes the bias
units sat about 1.1 V deeper in drain voltage than the pedestal source, and the flip copy about
2.4 V deeper than its diode. At ff, 3.6 V, 85 °C with wcs passives that left 111 pA at isum in
sum_mirror_dc.sp and 151 pA in rectifier_dc.sp. With the cascodes it is 2.3 and 22.6 pA, and
every block works at every crossing (doc/results/crossings.rst, make crossings, schematic).

Device groups
-------------

Currents at a quiet input at tt, schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 20 32

   * - Group
     - Instances
     - Current
     - W/L (µm) and arrangement
     - Reason
   * - Standing sinks
     - XMsa1, 2 and XMsb1, 2
     - 10 nA each
     - string of 2 × 2/10
     - Same string as the replica. Their match no longer matters to first order.
   * - Sink switches
     - XMss_af, ai, bf, bi
     - 10 nA
     - 0.5/0.45
     - Minimum, on the chop clock, F and iout close together.
   * - Replica of the summing input
     - XMrep_ina, b
     - 10 nA
     - string of 2 × 2/10
     - W/L 0.1, that of the summing input's two strings, so F tracks S.
   * - Flip mirror
     - XMflip_ina, b and XMflip_outa, b
     - 10 to 60 nA
     - string of 2 × 8/10 a side
     - 1:1, four times the first landing's area, since its error times 10 nA is the
       rectifier's only first-order pedestal term.
   * - Flip cascode
     - XMflip_k
     - 10 to 60 nA
     - 4/1, gate on vcm
     - Holds the copy's drain within about 0.5 V of fd.
   * - Summing inputs
     - XMin_x1a to d, XMin_x2a to d
     - 5 nA a string at rest
     - 2 strings of 4 × 2/10
     - 2:1 against the output string, four series units (eight or more fail in the operating
       point's Newton iterations), eight times the first landing's area.
   * - Summing outputs
     - XMout_x1a to d
     - 5 nA at rest
     - 1 string of 4 × 2/10
     - As the inputs.
   * - Summing bias units
     - XMbias1 to 4, XMy_x1, 2, XMped1 to 3, XMbcas_src1 to 3
     - 5 nA each
     - 10/10, one unit each
     - One diode for the inputs' bias and the pedestal source, deep in weak inversion.
   * - Bias cascodes
     - XMyk_x, XMpedk
     - 10 and 15 nA
     - 5/1, gate on vcm
     - Equal drain voltages for the bias units and the pedestal source.

Why 10 nA
---------

The bias of S must cover the chopped offset of the transconductor, which reaches S as a square
wave of ±2·i_off. With q held, the two clock phases of the budget's operating points differ by
up to 20 mV at vout, about 2.7 nA a channel typically, and we estimate about 6 nA for a 3σ part. Below
that bias S would cut off in one phase and rectify the square wave into a pedestal. Every term
below scales with the 10 nA, but 5 nA leaves no margin in the seeds seen, so it was not taken.

Budget
------

The budget splits the pedestal's sigma over the device groups, from operating points of the
whole unit with q held high and the clock held in each phase (make pedestal-budget, 30 fixed
seeds, schematic at tt, doc/results/pedestal_budget.rst). On the first landing's circuits
(commit 67a58aa) the same run gave 3.3 mV in all, with 1.8 mV from the sinks and their
replica, 1.6 mV from the bias bank's summing branch, 1.9 mV from the summing strings, 1.0 mV
from the flip mirror, 0.95 mV from the bias bank's rectifier branches, 0.8 mV from the
rectifier's bias, 0.8 mV from the pedestal source and 1.1 mV from the IV OTA.

On the present circuits the sinks, replica, rectifier bias and both bias bank branches give
nothing to first order. What is left is the 2:1 summing mirrors (1.0 mV), the IV OTA's own input
offset (1.1 mV, which reaches vout directly), the summing bias units (0.6 mV) and the flip mirror
(0.3 to 0.4 mV), about 1.7 mV of sigma in all. The recorded pedestal, from the dc_offset bench
with the extracted channel in the unit (make mismatch-offset, 30 seeds at tt), has a sigma of
1.8 mV and 16 of 30 seeds outside ±1 mV, so the aim is missed.

Two steps are left out of this change. A 2:1 ratio can't be swapped with a two-phase clock,
because every unit would have to be the output for a third of the time, so a three-state
rotation from a divided clock or a swapped 1:1 summing mirror with half the feedback resistor
would be needed. Both change the architecture's summing ratio. A larger IV OTA load (strings of
4 × 2/10 µm) took its share from 1.1 to 0.84 mV, and a pair of twice the area to 0.69 mV, but
the phase margin at fast_hot fell from 57.9° to 49.5° and 42.5° (stability.sp, schematic), so
neither was kept.

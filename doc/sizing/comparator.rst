Comparator sizing
=================

The comparator is a PMOS preamplifier with sink loads, a PMOS gm stage into an equal-β NMOS
decision quad with replica-biased floor clamps, a self-biased (Bazes) buffer, a level shift and
an output inverter. It has 74 MOS instances. Every current is a count of identical units: the
bias unit is a 1/10 µm PMOS that copies the 20 nA drawn from ``ib``, and no series string is
deeper than four units.

The table gives each group at the operating point of the comparator alone at tt (3.3 V,
27 °C) with an exactly balanced input, on the schematic. Where a group is not balanced at that
point, its current is given for the state it settles in.

Device groups
-------------

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 8 16 10 26

   * - Group
     - Instances
     - Current a device
     - gm/ID (1/V)
     - W/L (µm) and arrangement
     - Gate area
     - Reason
   * - Bias diode and tails
     - XPbias, XPtail1 × 5, XPtail2 × 3, XPfbias
     - 20 nA
     - 13
     - 1/10, one unit each
     - 10 µm²
     - Low gm/ID and 10 µm length, so each copy follows the diode. The preamplifier tail is
       five units (100 nA), the decision tail three (60 nA).
   * - Preamplifier pair
     - XPinp1, 2 and XPinn1, 2
     - 25 nA
     - 20.5
     - 8/10, two parallel units a side, A B over B A
     - 80 µm² (160 a side)
     - Weak inversion for the most gm per current, and area for matching.
   * - Preamplifier sinks
     - XNsinka, XNsinkb, 4 each
     - 22 nA a string
     - about 21 (23 top, 17.5 bottom)
     - 4/10, two series by two parallel a side, A B over B A
     - 40 µm² (160 a side)
     - Four times the lift by counts. They carry eight ninths of each side at about the pair's
       gm/ID, so their mismatch reaches the input almost one to one and they need the pair's area.
   * - Lift diode
     - XNlift × 4
     - 11 nA
     - about 21
     - 4/10, four in series
     - 160 µm²
     - Carries both load diodes, so the sinks track the tail.
   * - Load diodes
     - XNloada, XNloadb
     - 5.6 nA
     - 28.5
     - 2/5
     - 10 µm²
     - One ninth of each side sets a gain of about 6.5. 10 µm² halves their offset term
       against a 1/5 µm diode.
   * - Preamplifier floor clamps
     - XNfloora, XNfloorb
     - off at balance (below 1 pA)
     - 31
     - 0.5/1
     - 0.5 µm²
     - Gated by the opposite output, so they need no reference.
   * - gm pair
     - XPgma, XPgmb
     - 30 nA
     - 21
     - 2/2
     - 4 µm²
     - Its offset is divided by the preamplifier's gain, so it is kept small for the decision
       nodes.
   * - Decision quad
     - XNdx, XNcx, XNdy, XNcy
     - 15 nA
     - 25.7
     - 0.7/2.8, diodes outside, cross pair inside
     - 1.96 µm²
     - Equal β. The area is a compromise between matching and the capacitance of dx and dy.
   * - Decision lift
     - XNliftq
     - 65 nA
     - 21
     - 1/2
     - 2 µm²
     - Lifts dx and dy near 1.3 V, in range of the buffer.
   * - Decision clamp reference
     - XPclampref × 4, XNclampref, XNquadref
     - 5 nA
     - 19, 32, 29
     - 1/10 four in series, 0.5/1, 0.7/2.8
     - 10, 0.5, 1.96 µm²
     - A quarter of a bias unit and a third of a quad device's current, so the clamps (0.5/1)
       carry only 1 nA at balance and hold the low node about 0.1 V below it.
   * - Buffer tails
     - XPbtail × 4, XNbtail × 4
     - 200 nA
     - 0.7 and 1.6
     - 0.3/10, four in series each
     - 3 µm²
     - The narrowest and longest strings allowed, because the self-biased buffer sets its own
       current through them.
   * - Buffer pairs
     - XPbx, XNbx, XPby, XNby
     - 100 nA
     - 27
     - 0.5/0.5
     - 0.25 µm²
     - Minimum gate load on dx and dy.
   * - Level-shift pair
     - XNshift, XNshiftref × 2
     - 38 nA and 21 nA
     - 30
     - 0.5/0.5, two units on zb against one on zo
     - 0.25 µm²
     - zo is compared with zb. The 2 to 1 count sets the state at balance.
   * - Level-shift mirror and stage
     - XPmirror, XPcopy, XPstage
     - 38 nA, off, 85 nA
     - 21
     - 0.5/0.5
     - 0.25 µm²
     - Short, so zm lets go quickly and zr and zs carry a few fF.
   * - Level-shift tails and diode
     - XNshifttail × 4, XNstagetail × 4, XNfbias
     - 20 nA
     - 14
     - 0.5/10
     - 5 µm²
     - 80 nA for each stage, on their own diode fb, away from ``ib`` and ``pl``.
   * - Output inverter
     - XPq, XNq
     - off when decided
     - 
     - 0.5/0.5
     - 0.25 µm²
     - Minimum, drives the rectifier's switches.

Offset
------

The hand estimate takes the kit's mismatch coefficients for the sg13_hv devices, 7 mV·µm for
the NMOS and 4.5 mV·µm for the PMOS threshold (one device, one sigma), and refers each group's
threshold difference to the input through the ratio of its gm to the pair's. At balance the
pair has 1.03 µS a side, the diodes 0.16 µS, so the preamplifier gain is about 6.5, and the gm
pair has 0.61 µS against the quad's 0.39 µS a device. Current-factor mismatch adds less than
0.03 mV in every group, and the stages after the decision circuit are divided by its gain.

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 18 18

   * - Group
     - Area a side
     - σ of the threshold difference
     - Factor to the input
     - Input-referred σ
   * - Preamplifier pair
     - 160 µm²
     - 0.50 mV
     - 1
     - 0.50 mV
   * - Preamplifier sinks
     - 160 µm²
     - 0.78 mV
     - 0.9 (0.94 over 1.03 µS)
     - 0.70 mV
   * - Load diodes
     - 10 µm²
     - 3.13 mV
     - 0.15 (0.16 over 1.03 µS)
     - 0.48 mV
   * - gm pair
     - 4 µm²
     - 3.18 mV
     - 1/6.5
     - 0.49 mV
   * - Decision quad, four devices
     - 1.96 µm² each
     - 5.0 mV a device
     - 2 × 0.39/0.61, then 1/6.5
     - 0.97 mV
   * - Sum of squares
     - 
     - 
     - 
     - 1.47 mV

The run over 30 fixed seeds at tt (``comparator_offset.sp``, schematic) gives a sigma of
1.35 mV, from −2.90 to +2.87 mV. The hand figure is a little high, mostly because it counts the
quad's four devices as independent current errors at the decision point. With 2/10 µm sink units
and 1/5 µm diodes the same run gave 1.43 mV.

Figures
-------

Block benches on the schematic, and the channel's bench on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Delay at 10 mV and 875 Hz, block (``comparator_delay.sp``)
     - 1.24 µs
     - 1.06 µs
     - 1.42 µs
   * - Delay, channel alone on its schematic (``tb/delay.sp``)
     - 1.12 µs
     - 0.99 µs
     - 1.23 µs
   * - Supply current at ±20 mV, larger of the two
     - 503 nA
     - 438 nA
     - 544 nA
   * - Supply current at an exactly balanced input
     - 572 nA
     - 507 nA
     - 621 nA
   * - Buffer tail current, both states
     - 199 to 202 nA
     - 135 to 140 nA
     - 229 to 247 nA
   * - Start-up after a 10 µs supply ramp, worse polarity
     - 6.5 µs
     - 6.8 µs
     - 6.2 µs
   * - Trip points, rising and falling, nominal
     - +0.040, −0.027 mV
     - +0.035, −0.024 mV
     - +0.046, −0.029 mV

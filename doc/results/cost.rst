Simulation cost before and after the leaner unit
================================================

Each bench was run at tt on the design before this change (commit a3ed4dd with its benches,
932 MOS instances, trtol = 10, the comparator rows on the whole unit) with ``signoff sim``, and on
the present design in the CI run of commit 2bcf53a (527 MOS instances in the unit, trtol = 1, the
comparator rows on the channel alone with its bias bank and one summing input, 216 instances).
Both are schematic runs. The seconds are those of ngspice's rusage report. They depend on how
busy the machine was, since both sets of runs shared the 8 cores with other jobs, so the time
points are the steadier measure. cmp_offset is one mismatch sample, the others the nominal run.

.. list-table::
   :header-rows: 1

   * - bench
     - before: s
     - before: time points
     - before: MOS
     - after: s
     - after: time points
     - after: MOS
   * - tones
     - 2,116
     - 80,531
     - 932
     - 2,296
     - 191,933
     - 527
   * - transfer
     - 1,192
     - 35,827
     - 932
     - 614
     - 68,390
     - 527
   * - asymmetry
     - 1,419
     - 44,059
     - 932
     - 1,725
     - 154,802
     - 527
   * - delay
     - 795
     - 17,372
     - 932
     - 83
     - 20,118
     - 216
   * - cmp_offset, one sample
     - 483
     - 5,418
     - 932
     - 40
     - 6,338
     - 216
   * - dc_offset
     - 378
     - 3,315
     - 932
     - 122
     - 8,390
     - 527
   * - startup
     - 566
     - 7,961
     - 932
     - 513
     - 28,369
     - 527

Where the time goes. A time point of the whole unit now costs about 9 to 12 ms, against 26 to
40 ms before, because the unit has 527 MOS instances instead of 932 (4,305 equations instead of
7,350). trtol = 1 costs 1.6 to 1.9 times the points where every channel is driven (transfer,
68,390 against 35,827). The benches with quiet channels cost far more: an exactly balanced
comparator is decided at every chop edge (design notes, Quiet comparators at the chop edges), so
the nominal asymmetry runs take 126,754 to 159,102 points against 37,703 to 54,602 for a mismatch
sample, where the offset holds the quiet comparators on one side. tones pays the same in its
steps and quiet interval. The comparator rows on the channel alone cost a tenth of what they
did on the unit.

The whole CI run of commit 2bcf53a on a clean clone (``.ci/run`` with an empty HOME) took 56 min
of wall time and 357 CPU minutes (user and system time of the whole job), with the 30
cmp_offset samples at 1,108 s and the 10 asymmetry samples at 5,733 s. That misses the 240 CPU
minute aim, and on a 2-core machine it would take about three hours, beyond CI's 120 minutes.
The per-run table of that run is ``ci_cost.rst``.

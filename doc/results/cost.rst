Simulation cost of each bench
=============================

Each bench at tt in three states of the design, all on the schematic. Before: commit a3ed4dd with
its benches (932 MOS instances, trtol = 10, the comparator rows on the whole unit), run with
``signoff sim``. Lean: the first CI run of the lean unit, on the sources committed as 74ba680
(527 MOS instances in the unit, trtol = 1, reltol = 5e-5, chgtol = 1e-17, the comparator rows on
the channel alone with its bias bank and one summing input, 216 instances, and the quiet channels
exactly at the common mode). Present: the CI run of commit 764fe0e (the quiet channels of the
asymmetry and start-up benches 2 mV above the common mode, reltol = 1e-4, chgtol = 1e-16). The
seconds are those of ngspice's rusage report and depend on how busy the machine was, so the time
points are the steadier measure. cmp_offset is one mismatch sample, the others the nominal run.

.. list-table::
   :header-rows: 1

   * - bench
     - before: s
     - before: time points
     - before: MOS
     - lean: s
     - lean: time points
     - lean: MOS
     - present: s
     - present: time points
     - present: MOS
   * - tones
     - 2,116
     - 80,531
     - 932
     - 2,296
     - 191,933
     - 527
     - 1,413
     - 128,254
     - 527
   * - transfer
     - 1,192
     - 35,827
     - 932
     - 614
     - 68,390
     - 527
     - 577
     - 49,047
     - 527
   * - asymmetry
     - 1,419
     - 44,059
     - 932
     - 1,725
     - 154,802
     - 527
     - 366
     - 26,693
     - 527
   * - delay
     - 795
     - 17,372
     - 932
     - 83
     - 20,118
     - 216
     - 52
     - 15,989
     - 216
   * - cmp_offset, one sample
     - 483
     - 5,418
     - 932
     - 40
     - 6,338
     - 216
     - 17
     - 4,887
     - 216
   * - dc_offset
     - 378
     - 3,315
     - 932
     - 122
     - 8,390
     - 527
     - 60
     - 5,899
     - 527
   * - startup
     - 566
     - 7,961
     - 932
     - 513
     - 28,369
     - 527
     - 180
     - 13,863
     - 527

Where the time goes. A time point of the whole unit costs about 10 ms, against 26 to 40 ms
before the unit was made leaner, because it has 527 MOS instances instead of 932 (4,305
equations instead of 7,350). trtol = 1 costs 1.6 to 1.9 times the points where every channel is
driven (transfer). In the lean CI run the nominal asymmetry runs took 126,754 to 159,102 points,
against 37,703 to 54,602 for a mismatch sample, because an exactly balanced quiet comparator is
decided at every chop edge (design notes, Quiet comparators at the chop edges). With the quiet
channels 2 mV above the common mode the nominal run takes 26,693 points, as a sample does. The
looser reltol and chgtol took about 30 % of the points of every bench: 26,968 against 38,188 for
the nominal asymmetry run at tt in two whole runs of the benches of commit 5d969a4, one with each
set of tolerances (doc/results/tolerances.rst). tones keeps its
quiet channels at the common mode during its steps and quiet interval, and is now the longest
bench: 3 runs of 1,316 to 1,438 s.

The whole CI run of commit 764fe0e on a clean clone (``.ci/run`` with an empty HOME) took 27 min
of wall time and 187 CPU minutes (user and system time of the whole job), against the 240 CPU
minute aim and 357 CPU minutes for the lean unit's first CI run. The energy configuration's decks
took 10,894 s by ngspice's report: tones 4,167 s, asymmetry 3,713 s for 13 runs, transfer
1,703 s, cmp_offset 534 s for 30 samples, startup 429 s, dc_offset 192 s, delay 148 s and
stability 9 s. On a 2-core machine the same work would take about 94 minutes, inside CI's 120.
The per-run table of that run is ``ci_cost.rst``.

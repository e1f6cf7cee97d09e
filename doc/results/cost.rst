Simulation cost of each bench
=============================

Each bench at tt in three states of the design, all on the schematic, and below with the channel extracted. Before: commit a3ed4dd with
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

With the channel extracted
--------------------------

The CI run of commit de35d13 simulates the drawn channel, extracted with capacitance only, in
every bench of the unit. The table gives each bench at tt against the present state above
(schematic, commit 764fe0e). cmp_offset is one mismatch sample.

.. list-table::
   :header-rows: 1

   * - bench
     - schematic: s
     - schematic: time points
     - schematic: MOS
     - extracted: s
     - extracted: time points
     - extracted: MOS
   * - tones
     - 1,413
     - 128,254
     - 527
     - 2,247
     - 120,043
     - 687
   * - transfer
     - 577
     - 49,047
     - 527
     - 971
     - 52,445
     - 687
   * - asymmetry
     - 366
     - 26,693
     - 527
     - 505
     - 28,068
     - 687
   * - delay
     - 52
     - 15,989
     - 216
     - 95
     - 17,573
     - 288
   * - dc_offset
     - 60
     - 5,899
     - 527
     - 93
     - 4,764
     - 687
   * - startup
     - 180
     - 13,863
     - 527
     - 146
     - 7,551
     - 687

The time points hardly change, so the extraction adds no small steps of its own. The first
redraw did: with the chop clock's trunks across the comparator, the extracted dc_offset bench
took 8,404 points against 5,153 on the schematic (design notes, Clock trunks across the
comparator). Each point now costs 1.5 to 1.7 times as much, because the unit carries 687 MOS
instances, 105 of them the channels' dummy devices and 55 the swapped sinks, cascodes and
larger summing strings of the pedestal change, and about 5,540 equations. The whole CI run took
45 min of wall time and 331 CPU minutes (user and system time of the whole job), and the energy
configuration's decks 18,253 s by ngspice's report: asymmetry 6,842 s for 13 runs, tones
6,528 s, transfer 2,810 s, cmp_offset 951 s for 30 samples, startup 521 s, dc_offset 308 s,
delay 278 s and stability 16 s. That is over the 240 CPU minute aim, and a 2-core machine would
take about 165 minutes, over CI's 120 (signoff/pending, ci_cost). The seconds depend on how
busy the machine was. The per-run table is ``ci_cost.rst``.

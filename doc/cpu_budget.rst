CPU budget
==========

Every bench runs ngspice on one thread, so a bench's cost is the CPU time of one run times the runs
that ``signoff run`` schedules for it. The whole-macro benches dominate, because ngspice evaluates
every one of the macro's 4,800 devices at every Newton iteration of every time point, whether it
switches or not: on the checkerboard at tt, 92% of the time went into device evaluation (``rusage``
in the deck's control block).

Whole run
---------

``make test`` in a clean clone of revision e6ba020 on this 8-core machine (``/usr/bin/time -v bash
.ci/run``) took 39.4 minutes and 290 CPU minutes (17,425 s of user time), pytest and both
configurations included. That is over the 200 CPU minutes that a 2-core machine needs to stay within
CI's 120 minutes, so the budget is not met; signoff/pending lists it. Revision a999fd5 ran the
checkerboard at chgtol 1e-15, which doubled its time points, and its CI run on two cores stopped at
the bench's 60-minute limit.

``make test`` in a clean clone of revision 9888a6b took 37.4 minutes on 8 cores and 281 CPU minutes
(16,858 s of user and system time), with checkerboard at gear and reltol 1e-3. Two of its checkerboard
runs stopped early, so a run where all five finish costs more. reltol 2e-3 and trtol 14 took 20 to 23
minutes a corner but stopped at fs_hot too (the failure note on the time step too small on the clock).

``make test`` in a clean clone of revision 9b1f472, with the checkerboard in stretches and every run
finished, took 67.3 minutes on 8 cores and 386 CPU minutes (22,825 s of user and 366 s of system
time), and both configurations ended SIGNOFF PASS. The machine also ran the march bench on two cores
for the whole hour, so the run was short of cores and its times are upper bounds. Its five
checkerboard runs took 42 to 59 minutes of ngspice time each (the two with a rerun the longest),
against 30 to 45 minutes in the less loaded ``signoff sim`` runs of the same revision.

A whole run, ``make test`` in a clean clone of revision 88cf52a on an otherwise idle 8-core
machine (``/usr/bin/time -v bash .ci/run``, empty HOME), took 49.3 minutes and 337 CPU minutes
(19,870 s of user and 349 s of system time), and both configurations ended SIGNOFF PASS. That is over
the 200 CPU minutes that a 2-core machine needs to stay within CI's 120 minutes.

``make test`` in a clean clone of revision 553308c (``/usr/bin/time -v bash .ci/run``, empty HOME)
took 50.4 minutes and 264 CPU minutes (15,438 s of user and 413 s of system time), and both
configurations ended SIGNOFF PASS with the figures of the 9b1f472 run. The machine ran other pytest
suites beside it, so its wall time is an upper bound. Its pytest suite, 368 tests, took 36 s.

A whole run, ``make test`` in a clean clone of revision 21c32b8 under the project's parent
folder, so that the lock was compared (``/usr/bin/time -v bash .ci/run``, empty HOME, no other work
on the machine), took 52.5 minutes and 350 CPU minutes (20,454 s of user and 565 s of system time),
within 10% of the 337 of revision 88cf52a, and both configurations ended SIGNOFF PASS. Its pytest
suite, 742 tests, took 53 s; the spec items took 2,894 s of the run's wall time.

The read path timed by a replica bitline made a whole run longer. ``make test`` in a clean clone of
revision a05c4b2 under the project's parent folder (``/usr/bin/time -v bash .ci/run``, empty HOME)
took 56.9 minutes and 397 CPU minutes (23,283 s of user and 535 s of system time), with single
simulations of this work running beside it. That run ended SIGNOFF FAIL on the two rows that now
stand in signoff/pending and on the wordline fault's patch, which no longer applied to the fingered
driver. The last whole run, of revision 017fb94 in the same way, took 56.2 minutes and 360 CPU minutes
(21,113 s of user and 477 s of system time), 7% over the 337 of 88cf52a, and ended SIGNOFF OPEN on
poisebank, open only on those two rows, and SIGNOFF PASS on tg8t_array. Its first 15 minutes shared
the machine with the crossing runs of doc/crossings.rst on six cores, so its wall time is an upper
bound. Its pytest suite, 918 tests, took 55 s. The increase has three sources, each a requirement of
the new rows, and the figures that follow are from the run of a05c4b2. The sense bench's column read
now holds the neighbouring column that reads the worst pattern, the replica column and the dummy row on both lines of its pair,
about 1,100 devices against 700, so a sample takes 9 to 27 s (12.8 s on average, 107 minutes over
500 samples, against about 60). critical_path reads solid ones and solid zeros as well, seven
accesses in 150 ns instead of five in 110 ns (4.8 to 5.6 minutes a run, 52 in all). skew runs a second
simulation with wr 0.25 ns late (99 to 113 s a corner). The checkerboard took 174 minutes at five
corners (34 to 37 minutes a corner), as before, and the run stays within CI's limit of 120 minutes
on 8 cores.

Ending the read at sense enable left the whole run's cost where it was. ``make test`` in a clean clone
of revision a3a9fbb under the project's parent folder (``/usr/bin/time -v bash .ci/run``, empty HOME,
no other work on the machine) took 49.7 minutes and 346.5 CPU minutes (20,303 s of user and 486 s of
system time), 4% under the 360 of revision 017fb94 and 5% under the 366 of revision ca4e123, and
ended SIGNOFF OPEN on poisebank, open only on its two pending rows, and SIGNOFF PASS on tg8t_array.
Its spec items took 2,792 s of wall time and its pytest suite, 1,081 tests, 55 s. No bench was added.
critical_path saves so and sob of all 16 columns and prints the read's end, with 250 to 292 s of
ngspice time a run in ``signoff sim`` at the five corners on revision cb272bf (the machine shared with
other runs), against 298 to 319 s for the same bench at revision ca4e123 under the same load. The
sense bench's column read saves two bitlines more and costs 12.6 s a sample on average (500 samples in
17.5 minutes on six jobs, revision cb272bf), as before. The power bench's metered core adds eleven
resistors and took 233 s at tt.

The last whole run, ``CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`` in a fresh clone of
revision e7e531f in a temporary folder (so the lock had no copy beside it to compare; the run of
a3a9fbb compared it), took 49.4 minutes and 345.2 CPU minutes (20,255 s of user and 456 s of system
time), within 1% of the run of a3a9fbb, and ended as that one did.

Driving the wordline pairs through the core made a whole run longer. ``CI=true HOME=$(mktemp -d)
/usr/bin/time -v bash .ci/run`` in a clean clone of revision 4c382db under the project's parent
folder, with no other work on the machine, took 66.8 minutes and 458 CPU minutes (26,903 s of user
and 583 s of system time), and ended SIGNOFF OPEN on poisebank, open only on its two pending rows,
and SIGNOFF PASS on tg8t_array. wl_skew now simulates the core on the extracted array through a
write and a read, 92 to 102 s a corner, and the wordline fault's rerun of it takes as long again, so
the two add about 17 CPU minutes, and reset_access at its 1 ns largest step about 2 more, 5% of the
345 of the last recorded run. The rest of the difference does not come from this change. The benches
that it left alone ran 5 to 18% longer a run than recorded on earlier revisions (sense 14.9 s a
sample on average against 12.6 s, checkerboard 36 to 41 minutes a corner against 34 to 37,
critical_path 269 to 305 s against 250 to 292 s), and the runs of this one's benches alone add up to
426 minutes before the faults, so either this machine is slower than the ones of the earlier
records or those records left part of the work out. The run of revision 434e2fe before it, which
failed on reset_access and on the wordline fault, took 442 CPU minutes with about 15 CPU minutes of
other simulations beside it. The last whole run, the same command on a clean clone of revision
0d64af3 (which changed only documents and comments), took 74.0 minutes and 499 CPU minutes (29,296
s of user and 635 s of system time) on the same idle machine and gave the same figures, so a whole
run's cost on this machine moves by about 9% from one run to the next (checkerboard 200 against 188
minutes, sense 136 against 124).

The pytest suite grew from 359 to 709 tests with the known-answer runs of the command benches and the
cases at every bound. On one machine, loaded alike, it took 51 CPU seconds at revision 2648cdd and 56
at revision 12493ed, so it adds well under 1% to a whole run.

Why the budget is out of reach
------------------------------

Three rounds of cuts are recorded here: the sense bench split into three short simulations, the
synchroniser preset and the coarser cell sweeps (431 to 290 CPU minutes, revision e6ba020); the
solver settings of the whole-macro benches in the tables below; and the largest steps of
decoder_path and wl_skew (about 3.5 CPU minutes). What is left is set by the rows themselves. The
checkerboard must run the whole macro on transistors through 64 accesses at five corners, and at
the tolerance of the access-time benches that costs 30 to 45 CPU minutes a corner, 150 to 220 in
all, where ngspice spends nine tenths of its time evaluating the 4,800 PSP devices. The rows with
samples add about 140 more: sense (500 runs, 7 s of each in the column read, 2.7 s of that in
expanding the kit's MOS subcircuits), the cell rows (3,200 runs of about half a second, most of it
the same expansion) and critical_path (10 runs of 3 to 5 minutes). Only a looser tolerance on the
whole-macro benches would bring the run near 200 CPU minutes, and that moved the access time by 1.4
to 4.3% and lost a read at reltol 5e-3, so the budget stays unmet in signoff/pending.

Where the time goes
-------------------

The CPU time of one run of each bench, measured here on one thread, and the runs that ``signoff run``
schedules. The whole-macro benches were measured on the extracted array; the machine was loaded with
other runs, so these are upper bounds.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a run
     - runs
     - CPU minutes
   * - checkerboard (five stretches, with a rerun of any stretch that stops)
     - 34 to 37 min a corner at revision a05c4b2 with no rerun (32 min at fs_hot, 8 min more at tt and
       ss_cold for one rerun each, at 88cf52a)
     - 5
     - about 174
   * - critical_path (seven accesses, revision a05c4b2)
     - 4.8 to 5.6 min
     - 10
     - about 52
   * - sense (three simulations a sample, two columns and the replica path, revision a05c4b2)
     - 9 to 27 s, 12.8 s on average
     - 500
     - about 107
   * - read_snm, hold_snm, write_margin
     - 0.5 to 0.9 s
     - 3,200
     - about 35
   * - reset_access (1 ns largest step), power (revision 4c382db)
     - 155 to 177 s, 285 s
     - 6
     - about 18
   * - decoder_path, ncurve, node_current, leakage
     - 1 to 19 s (decoder_path 11 s at tt, once its largest step was set)
     - 20
     - about 2
   * - wl_skew (the core from act through a write and a read, extracted array, revision 4c382db)
     - 92 to 102 s
     - 5
     - about 9
   * - skew (the core with ra and wr at act's edge, and with wr 0.25 ns late, revision a05c4b2)
     - 99 to 113 s
     - 5
     - about 9
   * - tg8t_array (DRC, LVS, extraction, leakage, layout fault)
     - 1 min
     - 1
     - 1
   * - flow (ORFS and the two corner reports)
     - 76 to 84 s
     - 1
     - about 1.5
   * - model (block simulations, Verilator build, critical path)
     - 4.5 min at tt, 5.2 min at ss_cold
     - 2
     - about 10
   * - cell_pulldown_narrow fault (read_snm_ff_hot rerun)
     - 1 to 2 min
     - 400 samples
     - about 4
   * - wlb_pulldown_digit fault (wl_skew rerun)
     - 89 to 116 s
     - 5
     - about 9
   * - logic, logic_reset, and the logic fault's rerun
     - 37 s (35 of them the Verilator build), 1.7 s
     - 3
     - about 2

The first whole run of the first landing took 431 CPU minutes, 275 of them in sense.

Outside ``make test``, ``make mutants`` runs the pytest suite once for each mutant in tests/mutants/
(83 runs, 50 CPU minutes and 12 minutes on four jobs at revision 6779c11), and ``make march`` runs the march bench at tt and ss_cold (160 accesses in ten
stretches, 96 and 99 minutes of ngspice time at tt and ss_cold for revision 9b1f472, on a machine
shared with a whole run), and ``make butterfly-plot`` runs read_snm nominal at the
five corners and both temperature ends in 9 CPU seconds.

decoder_path and wl_skew had no largest step, so ngspice took the print step of 2 ps and 1 ps as its
largest. With 10 ps and 5 ps, decoder_path went from 45 s to 11 s at tt with every gap moved by under
2 ps, and wl_skew from 9.4 s to 2.1 s with the skew moved from 9.17 to 9.39 ps (by hand on the decks
assembled in the clean-clone run of 9888a6b).

checkerboard is the bench that keeps a whole run above 200 CPU minutes. Its 64 accesses of 20 ns,
with the three edges of the reset preamble, take about 7,700 accepted and 2,200 rejected time
points at tt (about 120 a cycle, most of them in the first 2 ns after each clock edge) and 4.5 Newton
iterations a point at reltol 1e-3 (revision e6ba020). At reltol 2e-3 and trtol 14 it takes about 4,600
accepted points and 7 iterations a point, which would save a third, but that setting stopped at one
corner. None of the settings below moved the cost of the other whole-macro benches by more than a
fifth without moving a figure.

Solver settings tried
---------------------

Each row is the critical_path bench at tt and 27 C (eight cycles, the same deck and netlist, before
the array was drawn), run by hand from its assembled deck on one thread. The access time is that of the reads of row 15 as the
post measures it; the reference is the first row.

.. list-table::
   :header-rows: 1

   * - settings
     - accepted / rejected points
     - Newton iterations
     - access_ns
   * - gear, reltol 1e-3, KLU (the benches' setting)
     - 756 / 201
     - 4,168
     - 2.006, 2.083
   * - the same with trtol 14
     - 594 / 93
     - 3,462
     - 2.034, 2.108
   * - reltol 2e-3
     - 594 / 93
     - 3,406
     - 2.034, 2.108
   * - reltol 5e-3
     - 447 / 39
     - 3,238
     - no Q edge in the second read
   * - reltol 2e-3, trtol 14
     - 478 / 61
     - 3,126
     - 2.083, 2.144
   * - trapezoidal, reltol 1e-3
     - 571 / 83
     - 3,160
     - 2.093, 2.170
   * - gear with maxord 3 or 5
     - 756 / 201
     - 4,168
     - 2.006, 2.083 (maxord is not used)
   * - abstol 1e-10, vntol 1e-5
     - 756 / 201
     - 4,102
     - 2.006, 2.083
   * - itl4 30
     - no change
     - no change
     - no change

Looser tolerances cut the iterations by a quarter at most and moved the access time by 1.4 to 4.3%, and
at reltol 5e-3 a read was lost, so the benches keep gear at reltol 1e-3. Two changes cost nothing in
any figure and are in the decks:

- The operating point of the whole macro never converged by direct Newton iteration, and gmin
  stepping took 55 to 70 s of critical_path's 230 s. ``optran 0 0 0 100p 5n 0`` finds it by a 5 ns
  pseudo-transient instead, in 13 s, with the same access time to 0.1 ps and all 256 cells resolved.
- critical_path, power and reset_access start with the sequencer's synchroniser and act flops set
  by .ic and RST_N high, so their first access is on the first edge. reset_access asserts its own
  reset in the middle of a read.

The sense bench, once 33 s a sample because its 650-device column was simulated through the whole
96 ns staircase, is now three short simulations of each sample: the column read (6 ns, with KLU),
a coarse staircase of 13 steps of 8 mV and a fine one of 0.5 mV steps over the coarse bracket. The
cell benches sweep in 20 mV (read SNM) and 5 mV (hold SNM) steps and interpolate, and write_margin
finds its trip from one DC sweep; doc/cell_sizing.rst has the before and after.

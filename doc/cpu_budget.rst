CPU budget
==========

Every bench runs ngspice on one thread, so a bench's cost is the CPU time of one run times the runs
that ``signoff run`` schedules for it. The times below are the user CPU time of
``signoff sim signoff/poisebank.toml BENCH --corner tt`` on this machine (8 cores), divided by the runs
it made. The schedule follows the locked rows: five corners for the function and margin rows, both
temperature ends for read access and read SNM, and the samples of each mismatch row. The project's own
benches (reset_access, decoder_path, wl_skew) have no row, so ``signoff run`` leaves them out. They run
from make (``make reset-check``, ``make bench BENCH=decoder_path``).

Measured at tt
--------------

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs in ``signoff run``
     - CPU minutes
   * - checkerboard
     - 25.1 min
     - 5
     - 126
   * - critical_path
     - 3.3 min
     - 10
     - 33
   * - sense
     - 33 s
     - 500
     - 275
   * - read_snm, hold_snm, write_margin
     - 0.5 to 0.8 s
     - 1,600
     - 19
   * - power
     - 4.7 min
     - 1
     - 5
   * - leakage
     - 12 s
     - 1
     - 0.2
   * - reset_access
     - 3.1 min
     - 0
     - 0
   * - decoder_path, wl_skew
     - 32 s and 1 s
     - 0
     - 0

That is about 460 CPU minutes, or about an hour on 8 cores. It is within CI's limit of 120 minutes
but twice the 30 minutes that CI aims at. The first whole ``make test`` in a clean clone took 58.5
minutes and 431 CPU minutes, which agrees. The checkerboard time at the other
corners was not measured here, and ss_cold will be slower than tt.

The two benches over their plan are sense and checkerboard. The plan counted 3 s a sense sample, but
the column that gives the split has about 650 devices, and ngspice evaluates all of them at each of the
staircase's 2,000 time points, although the column is idle after its read in the first 9 ns. The
checkerboard's 67 cycles cost 25 minutes against the 15 planned, at about 100 time points a cycle.
Shortening the sense column's share, for example by running the column read and the staircase as two
decks, is the first thing to try when the budget is reworked.

Solver settings
---------------

The whole-macro benches (checkerboard, critical_path, power, reset_access) run with KLU, reltol 1e-3
and a maximum step of 2 ns. We compared the settings on the power bench at tt, each run on one thread.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU time
     - avg_uw
   * - sparse, reltol 1e-4, maximum step 0.5 ns
     - 550 s
     - 121.49
   * - KLU, reltol 1e-4, maximum step 0.5 ns
     - 541 s
     - 121.49
   * - sparse, reltol 1e-3, maximum step 0.5 ns
     - 406 s
     - 121.44
   * - KLU, reltol 1e-3, maximum step 0.5 ns
     - 307 s
     - 121.44
   * - KLU, reltol 1e-3, maximum step 2 ns
     - 257 s
     - 120.97

The power figure moves by 0.4%. The sense bench keeps the sparse solver at reltol 1e-4, because at
1e-3 the staircase's decisions near the offset came out in the wrong order (the decision flipped back
and forth over three steps), and KLU did not make it faster.

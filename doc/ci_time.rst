CI time
=======

CI runs ``make test``: the unit tests, then ``signoff run signoff/dabtrim.toml``
with one ngspice thread a run on all cores. Almost all of its time goes into
the whole-macro transients, so their simulation rate sets the budget.

Simulation rate
---------------

The rate is microseconds of whole-macro simulation per CPU minute, measured at
tt on this machine. Two ngspice 45 builds are installed: CI runs the stock one
(``FARM_NGSPICE=0``), while interactive sessions run a faster build.

.. list-table::
   :header-rows: 1

   * - Run
     - Faster build
     - Stock build (CI)
   * - first cut, gear, 1 nH pins, 8 us from the operating point
     - 22.5 s (21 us/min)
     - 75.4 s (6.4 us/min)
   * - present power deck, 31 us, trapezoidal, pins without 1 nH
     - 51 s (36 us/min)
     - 191 s (9.7 us/min)

The stock build is 3.3 to 3.7 times slower on the same deck. Both rows were
run on this machine with other simulations on the remaining cores.

The plan assumed 20 to 30 us a CPU minute. The stock build gives about 10, so
the windows are at their minimum of 13 carrier periods and the starts are as
short as a settled start allows. A run that stops on a timestep too small is
run again (see doc/design_notes.rst), and a third attempt with a 0.2 ns step
limit runs about four times slower than the first.

Runs
----

Wall time of each run in the clean-clone ``signoff run`` of 2026-12-21 with
the faster build, with all eight cores busy, and the attempts it took (a run
that stops on a timestep too small is run again, see README).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - dc (62 us)
     - 118 s, 1
     - 112 s, 1
     - 110 s, 1
     - 143 s, 2
   * - power (31 us)
     - 70 s, 1
     - 70 s, 1
     - 53 s, 1
     - 215 s, 4
   * - idle (46 us)
     - 351 s, 3
     -
     -
     -
   * - fullscale (26 us)
     - 36 s, 1
     - 151 s, 3
     - 156 s, 3
     - 61 s, 2
   * - tone (231 us)
     - third attempt still running after 10 minutes
     - third attempt still running after 10 minutes
     - 398 s, 1
     - third attempt still running after 10 minutes

The eight trim samples took 390 to 1595 s each (four transients of 29 to
60 us, with reruns of stopped transients). Every block bench (noise,
stability, start-up) takes a few seconds.

Wall time
---------

The clean-clone run of ``.ci/run`` with the faster build had not finished
after 30 minutes, when three of the four tone runs were in their third
attempt, so its wall time is not recorded here. With the stock build, which CI
uses, the same work takes 3.3 to 3.7 times as long, which is well past both
the 30-minute aim and the 120-minute limit of a CI run. No full CI run with
the stock build was made. Cutting the reruns (the stops on a timestep too
small) and raising the simulation rate are the first things to do; the run
table above is the baseline.

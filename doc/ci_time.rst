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

RUN_TABLE

Wall time
---------

WALL_TIME

CI time
=======

CI runs ``make test``: the unit tests, then ``signoff run signoff/dabtrim.toml``
with one ngspice thread a run on all cores. Almost all of its time goes into
the whole-macro transients, so their simulation rate sets the budget.

Simulation rate
---------------

The rate is microseconds of whole-macro simulation per CPU minute, measured at
tt on this machine with other simulations on the remaining cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Rate
   * - first cut, gear, 1 nH pins, 8 us from the operating point
     - 6.4 us/min
   * - power deck, trapezoidal, pins without 1 nH, 1 ns step limit
     - 6.2 us/min (31 us in 305 s)
   * - power deck, 5 ns step limit, ngspice as a program
     - 11.5 us/min (10 us in 52 s)
   * - power deck, 5 ns step limit, forked session, slow_hot
     - about 6.5 us/min (31 us in 4.6 minutes, eight runs on the machine)

Most of the load time goes into the PSP model: 2.3 ms a Newton iteration for
about 330 transistors, 88% of the analysis time. The 1 ns print step of the
first decks was also their step limit, and raising it to 5 ns halved the step
count while moving the power averages by 0.02%. A larger truncation-error
factor (100 against 50) saved another 20% and moved the load power by 0.08%;
it is not used.

The plan assumed 20 to 30 us a CPU minute. At 6 to 10 the windows are at their
minimum of 13 carrier periods and the starts are as short as a settled start
allows. Earlier sessions measured up to 3.7 times the rate on a faster build
of ngspice; that build was not available for the runs recorded here.

Stops on a timestep too small
-----------------------------

Whole-macro runs stop on a timestep too small every 10 to 40 us at a 5 ns
step limit (doc/design_notes.rst gives the cause). Each transient therefore
runs in 2 us segments in a forked ngspice session (``dabtrim/session.py``),
and a stop costs the rerun of one segment with a breakpoint after the stop.
Before, a stopped run was run again from the start with other settings, and
the long runs rarely finished.

Runs
----

Wall time of each run in the clean-clone CI run recorded below, with the
number of stops it went past.

(filled in from the run)

Wall time
---------

(filled in from the run)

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
   * - power deck, 5 ns step limit, forked session, in the CI run below
     - 7 to 8 us/min (31 us in 3.8 to 4.4 minutes)
   * - tone deck, 5 ns step limit, forked session, in the CI run below
     - 8 to 10 us/min (231 us in 24 to 31 minutes)
   * - trim sample (idle stream), 5 ns step limit, in the CI run below
     - about 5 us/min (186 us in 36 to 39 minutes)

Most of the time goes into evaluating the devices, mostly the PSP model of
about 330 transistors: 2.3 ms a Newton iteration, 88% of the analysis time. The 1 ns print step of the
first decks was also their step limit, and raising it to 5 ns halved the step
count while moving the power averages by 0.02%. A larger truncation-error
factor (100 against 50) saved about 20% on the power deck and moved the load
power by 0.08%; it is not used.

The plan assumed 20 to 30 us a CPU minute. At 6 to 10 the windows are at their
minimum of 13 carrier periods and the starts are as short as a settled start
allows. Runs on 2026-12-21 measured up to 3.7 times the rate on a faster build
of ngspice, which was not available for the runs recorded here.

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

Wall time of each run in the clean-clone CI run of 2026-12-22 (``.ci/run``
with an empty HOME, all eight cores), and the stops each run went past.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - dc (62 us)
     - 7.8 min, 1 stop
     - 9.8 min, 7
     - 8.3 min, 1
     - 9.4 min, 4
   * - power (31 us)
     - 3.8 min, 0
     - 4.2 min, 0
     - 3.9 min, 0
     - 4.4 min, 2
   * - idle (46 us)
     - 8.5 min, 0
     -
     -
     -
   * - fullscale (26 us)
     - 2.1 min, 0
     - 3.6 min, 7
     - 2.7 min, 0
     - 2.7 min, 1
   * - tone (231 us)
     - 24.1 min, 6
     - 30.5 min, 16
     - 26.4 min, 4
     - 27.0 min, 12

The eight trim samples took 36.1 to 39.1 minutes each, with 3 to 8 stops.
Every block bench (noise, stability, start-up) and the planted fault take
seconds. The fullscale runs of this CI run failed after their transients, on
an upper-case vector name in the deck; the fixed deck took 3.8 minutes for
all four corners side by side.

Wall time
---------

The CI run took 5291 s (88 minutes) on eight cores, within the 120-minute
limit but well past the 30-minute aim. The trim samples and the tone runs set
it: eight trim samples of about 37 minutes, then four tone runs of 24 to 31
minutes once cores were free. Raising the simulation rate (fewer stops, a
cheaper comparator decision for the Newton iteration) is the way back
towards the aim.

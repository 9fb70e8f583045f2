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

Wall time of each run in the clean-clone CI run of 2026-12-22 at 11:28
(``.ci/run`` with an empty HOME, all eight cores busy, commit "Startup bench
judges the slower of a 100 us and a 1 us supply ramp"), taken from the times
of each run's first and last files. Every row that the earlier run below
measured with the same bench gave the same figure here to the digits of
the README's results table, so the higher rate comes from the host and not from the benches or
their settings.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - dc (62 us)
     - 3.2 min
     - 3.8 min
     - 3.3 min
     - 3.6 min
   * - power (31 us)
     - 1.4 min
     - 1.5 min
     - 1.4 min
     - 1.7 min
   * - idle (46 us)
     - 3.1 min
     -
     -
     -
   * - fullscale (26 us)
     - 0.8 min
     - 1.3 min
     - 0.9 min
     - 1.0 min
   * - tone (231 us)
     - 13.2 min
     - 14.8 min
     - 13.2 min
     - 14.5 min

The eight trim samples took 13.7 to 14.6 minutes each, so the longest run of
the CI run is a tone run at slow_cold (14.8 minutes), within the 25 minutes
that a single run may take. The rates in this run were about 23 us/min for
the power deck at tt, 16 to 18 us/min for the tone runs and 13 us/min for a
trim sample.

The earlier clean-clone CI run of the same day, on a slower host, took these
times:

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

The eight trim samples took 36.1 to 39.1 minutes each there, with 3 to 8
stops. Every block bench (noise, stability, start-up) and the planted fault
take seconds.

Wall time
---------

The clean-clone CI run of 2026-12-22 at 11:28 took 1911 s (32 minutes) on
eight cores, within the 45 minutes that CI may take and just past the
30-minute aim. The eight trim samples run first, side by side, and the four
tone runs follow once cores are free, so trim and tone set the wall time.
The earlier run on the slower host took 5291 s (88 minutes), which is why the
rate is still the first thing to raise: the budget must also hold on a host
like that one, and the extracted integrator and the model are still to join
CI.

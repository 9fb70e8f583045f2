CI time
=======

CI runs ``make test``: the unit tests, the integrator layout from its script,
and then ``signoff run`` on each configuration in ``signoff/`` with one
ngspice thread a run on all cores. ``signoff/integrator.toml`` (DRC, LVS, the
noise of the drawn integrator and its layout fault) takes a few minutes.
Almost all of the time goes into the whole-macro transients of
``signoff/dabtrim.toml``, so their simulation rate sets the budget.

Simulation rate
---------------

The rate is microseconds of whole-macro simulation per CPU minute at tt. It
fell when the extracted integrator joined every whole-macro bench: the dc
bench at tt took 299 s against 209 s on the schematic without wire loads,
with two other simulations beside it, and the 8-sample trim run of
2026-12-22 at 14:26 (40 processes on 8 cores) gave about 6.8 us a CPU minute
against 13 us on the schematic in the CI run of 2026-12-22 at 11:28.

Options tried on the dc bench at tt with the extracted integrator, each
against the bench as it runs (sparse solver, 5 ns step limit: 402 s,
offset 10.784 mV, gain error 1.250%, overshoot 10.59%):

.. list-table::
   :header-rows: 1

   * - Setting
     - Time
     - Figures
     - Used
   * - KLU solver
     - 357 s
     - offset 10.607 mV, gain error 1.225%
     - no, it moved the offset by 0.18 mV
   * - 10 ns step limit
     - 397 s
     - offset 10.350 mV, gain error 1.192%
     - no, no gain and the offset moved by 0.43 mV

On the schematic, reltol 1e-5 made runs about three times as long as 1e-4
(a 60 us run 3.6 times; sample 1 of the trim bench 1250 s against 440 s of
wall time, partly under other load), and trtol 7 against 50 about 2.2 times. The fullscale bench runs at
trtol 7 all the same, because at trtol 50 the comparator's blanking latch rang
at the ff_wcs_cold crossing and gave a second pulse pair.

Convergence of the trim windows
-------------------------------

One mismatch sample (sample 1 of the trim row, seed 1) on the schematic with
wire loads, in the trim bench as it stands, at reltol 1e-4 and 1e-5:

.. list-table::
   :header-rows: 1

   * - reltol
     - untrimmed
     - step
     - 27 C, 1.2 V
     - 0 C, 1.1 V
     - 0 C, 1.32 V
     - 70 C, 1.1 V
     - 70 C, 1.32 V
   * - 1e-4
     - +0.438 mV
     - 1.272 mV
     - +0.330 mV
     - +0.498 mV
     - +0.045 mV
     - +0.193 mV
     - +0.160 mV
   * - 1e-5
     - -0.093 mV
     - 1.283 mV
     - -0.283 mV
     - -0.711 mV
     - -0.774 mV
     - -0.710 mV
     - -0.107 mV

The two disagree by 0.27 to 1.21 mV, more than the 0.2 mV that the offset
rows can stand. The windows are not the only cause. Sliding 13-period
windows over one 60 us run at tt without mismatch, from the settled start,
scatter by about 0.4 mV at 1e-4 and at 1e-5 alike after the first 10 us, and
their means over 11 to 40 us agree within 0.15 mV (-0.6 and -0.45 mV). A
single window therefore carries about 0.4 mV of its own, whatever the
tolerance, and tightening reltol alone would triple the trim bench's time
without removing it. The same runs set the settling: windows starting 5 to
6 us after the settled start read up to 1.5 mV high, and from 11 us on they
stay within the scatter, so a window from an operating point now starts
12 us in. This item stays open in signoff/pending.

Tone frequency
--------------

A tone whose period is a whole number of carrier periods shortens the four
tone runs. 12.5 kHz (50 periods, 111 us a run against 231 us) read an
amplitude error of +4.6% at tt, past function_tt (3%), so the tone runs
6.25 kHz (100 periods, 191 us), which read 0.77% at tt on the schematic.

Runs
----

Wall time of each run in the clean-clone CI run of 2026-12-22 at 15:31
(``.ci/run`` with an empty HOME, commit "Design review D1 to D9, design notes
and README for the drawn integrator"), taken from the times of each run's
first and last files. All eight cores were busy throughout, and two more
simulations of other work ran beside it for most of the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - dc (62 us)
     - 8.5 min
     - 9.5 min
     - 8.3 min
     - 9.2 min
   * - power (31 us, 1 nH pins)
     - 20.4 min
     - 21.7 min
     - 18.8 min
     - 11.0 min
   * - idle (46 us)
     - 19.0 min
     -
     -
     -
   * - fullscale (26 us, 1 nH pins, trtol 7)
     - 7.6 min
     - 7.1 min
     - 7.6 min
     - 7.6 min
   * - tone (191 us)
     - 21.9 min
     - 24.0 min
     - 21.5 min
     - 23.9 min
   * - integrator (9.2 us)
     - 3.5 min
     - 2.9 min
     - 3.3 min
     - 3.2 min

The eight trim samples (224 us each: a 59 us step transient, then 33 us at
27 C in the parent and four 33 us holds in forked processes) took 30 minutes
(samples 1 to 4, started first) and 40 to 41 minutes (samples 5 to 8), past
the 25 minutes that a single run may take. The block benches, the planted
fault and ``signoff/integrator.toml`` take seconds to a few minutes.

Wall time
---------

The clean-clone CI run of 2026-12-22 at 15:31 took 4815 s (80 minutes) on
eight cores. That is inside the 120 minutes at which CI stops, but past the
45 minutes that CI may take and far past the 30-minute aim. The previous run,
at 11:28 on the schematics with the 5 kHz tone, took 32 minutes. The extracted
integrator halved the rate of every whole-macro run, the pins nearly doubled
power and fullscale, and the trim sample grew from 186 to 224 us with its
longer settling. The budget stays open in signoff/pending (ci_budget).

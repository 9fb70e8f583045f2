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

The offset windows scattered because each one left a different charge on C1.
The charge balance at the virtual grounds holds over any window of length T::

    mean(OUTP - OUTM) = Rfb * (mean input current) + Rfb * C1 * (s(stop) - s(start)) / T

where s is the differential voltage across C1 and Rfb C1 is 4.0 us (200 kohm
and 20.0 pF at tt and 27 C, 0.7 % apart at 0 C and 70 C, 19 % apart at the
resistor and capacitor corners). The trim bench takes the second term off
each 13-period window (``dabtrim.measure.balanced_average``). On one 60 us
run at tt, code 32 and no mismatch on the extracted integrator, sliding
windows from 2 us on scattered by 0.60 mV (standard deviation) as plain
averages and by 0.03 mV with the correction, which also needs no settling
beyond 5 us. A fitted time constant of 4.1 us gave the least scatter.

With the scatter gone, the simulator's own error shows. The same 26 us run,
read in the corrected window from 5.2 us, at other settings (runs of
2026-12-22 between 19:14 and 20:20, five to eight simulations at once, so
the times compare only roughly):

.. list-table::
   :header-rows: 1

   * - reltol
     - Step limit and options
     - Window
     - Run time
   * - 1e-6
     - 5 ns, trtol 50
     - +0.450 mV
     - 937 s
   * - 1e-5
     - 5 ns, trtol 50
     - +0.463 mV
     - 483 s
   * - 1e-5
     - 1 ns, trtol 50
     - +0.463 mV
     - 632 s
   * - 1e-5
     - 5 ns, trtol 7
     - +0.452 mV
     - 830 s
   * - 3e-5
     - 5 ns, trtol 50
     - +0.545 mV
     - 344 s
   * - 1e-4
     - 5 ns, trtol 50 (the other benches)
     - +0.851 mV
     - 227 s, 239 s
   * - 1e-4
     - 2 ns, trtol 50
     - +0.814 mV
     - 272 s
   * - 1e-4
     - 1 ns, trtol 50 (the trim bench)
     - +0.386 mV
     - 317 s, 359 s
   * - 1e-4
     - 1 ns, trtol 50, KLU
     - +0.406 mV
     - 305 s
   * - 1e-4
     - 5 ns, trtol 20
     - +0.500 mV
     - 322 s, 362 s
   * - 1e-4
     - 5 ns, trtol 7
     - +0.482 mV
     - 442 s
   * - 1e-4
     - 5 ns, gear
     - +0.539 mV
     - 339 s

The three runs with two times ran side by side, so a 1 ns step or trtol 20
costs 1.5 times the run time of the other benches' setting. KLU stopped on a
singular matrix at the operating point of a mismatch sample and is not used.
The trim bench runs at a 1 ns step.

One mismatch sample (sample 1, seed 1) in the trim bench at a 1 ns step with
reltol 1e-4 and 1e-5, and at the 5 ns step of the other benches (runs of
2026-12-22 from 19:57 on commit "Trim windows take off the charge left on C1",
whose code step still ran inside one transient, and from 20:32 on commit
"Trim runs are named by their own tuple"):

.. list-table::
   :header-rows: 1

   * - Window
     - 1e-4, 5 ns
     - 1e-4, 1 ns
     - 1e-5, 1 ns
     - 1 ns apart
   * - code 16, 27 C, 1.2 V
     - -18.530 mV
     - -18.714 mV
     - -18.884 mV
     - 0.170 mV
   * - code 48, 27 C, 1.2 V
     - +21.375 mV
     - +21.251 mV
     - +21.084 mV
     - 0.167 mV
   * - code 31, 27 C, 1.2 V
     - +0.193 mV
     - +0.018 mV
     - -0.117 mV
     - 0.135 mV
   * - code 31, 0 C, 1.1 V
     - +0.548 mV
     - +0.370 mV
     - +0.072 mV
     - 0.298 mV
   * - code 31, 0 C, 1.32 V
     - -0.208 mV
     - -0.159 mV
     - -0.059 mV
     - 0.100 mV
   * - code 31, 70 C, 1.1 V
     - +0.366 mV
     - +0.401 mV
     - -0.068 mV
     - 0.469 mV
   * - code 31, 70 C, 1.32 V
     - +0.159 mV
     - +0.191 mV
     - -0.074 mV
     - 0.265 mV

All three chose code 31, and each trimmed window read within 0.03 mV of the
offset that its two code windows predict. At a 1 ns step the windows at 27 C
agree with reltol 1e-5 within 0.2 mV, where the 5 ns step parts by 0.29 to
0.35 mV, but three holds do not: at 1.1 V the two tolerances part by 0.30
and 0.47 mV. Settling is not the cause. The 70 C, 1.1 V hold run on to 50 us
at reltol 1e-4 read +0.41 mV in its first windows and +0.29 to +0.36 mV from
18 us on. A bench at reltol 1e-5 would take about twice the trim bench's
time again, which CI does not have, so the bench runs at reltol 1e-4 with a
1 ns step and the item stays open in signoff/pending (trim_window_convergence).

Tone frequency
--------------

A tone whose period is a whole number of carrier periods shortens the four
tone runs. 12.5 kHz (50 periods, 111 us a run against 231 us) read an
amplitude error of +4.6% at tt, past function_tt (3%), so the tone runs
6.25 kHz (100 periods), which read 0.77% at tt on the schematic. Its window
started 30 us in. Read from 15, 20, 25 and 30 us in the tone runs of the
clean-clone CI run of 2026-12-22 at 15:31, the amplitude error moved by 0.07
to 0.13% at each corner, against limits of 3 and 5%, so the window now starts
20 us in and the run takes 181 us.

Runs
----

Wall time of each run in the clean-clone CI run of 2026-12-22 at 21:27
(``.ci/run`` with an empty HOME, commit "vg_bridge_charge met on the drawn
integrator: pending row removed; notes on the sense delay"), taken from the
times of each run's first and last files. Nothing else ran on the machine.
signoff started the eight trim samples and the four dc runs first, and each
trim sample forked up to five processes, so about 28 simulations shared the
eight cores for the first 40 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - dc (62 us)
     - 9 min
     - 11 min
     - 10 min
     - 14 min
   * - power (31 us, 1 nH pins)
     - 21 min
     - 22 min
     - 21 min
     - 9 min
   * - idle (46 us)
     - 24 min
     -
     -
     -
   * - fullscale (26 us, 1 nH pins, trtol 7)
     - 6 min
     - 7 min
     - 7 min
     - 7 min
   * - tone (181 us)
     - 21 min
     - 23 min
     - 22 min
     - 22 min

The eight trim samples (seven 26 us windows each at a 1 ns step, two and
then five in forked processes) took 36 to 37 minutes (samples 1 to 4) and 46
to 49 minutes (samples 5 to 8), past the 25 minutes that a single run may
take. The block benches, the planted fault and ``signoff/integrator.toml``
take seconds to a few minutes.

Wall time
---------

The clean-clone CI run of 2026-12-22 at 21:27 took 5303 s (88 minutes) on
eight cores and exited with SIGNOFF FAIL for dabtrim: the ota1_cm bench found
a false operating point (virtual grounds at hundreds of volts) at two
corners once Rin and Rfb became chains of bars, so ota1_cm_stability gave no
value there. The bench now starts from a nodeset; ``signoff sim`` of ota1_cm
at the four corners on the next commit read 64.2 to 76.1 degrees, but CI has
not run again since. signoff/integrator.toml passed. Against the previous
run (80 minutes with two other simulations beside it) the trim bench now
costs more, because its windows run at a 1 ns step, and less, because they
need 5 us of settling instead of 12. CI stays past the 45 minutes that it
may take, and the budget stays open in signoff/pending (ci_budget). What is
left to try: fewer devices in the extracted integrator (a copy of its
netlist with parallel fingers merged ran a 4 us whole-macro transient in
18.9 s against 28.1 s, and the schematic in 15.4 s), and windows shorter than
13 carrier periods, which the C1 correction allows once the stream's
partial cycle at each end is balanced (sliding 8-period pairs scattered by
0.05 mV on one run).

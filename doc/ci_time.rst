CI time
=======

CI runs ``make test``: the unit tests, the integrator layout from its script,
its extraction with the fingers merged back, and then ``signoff run`` on both
configurations in ``signoff/`` with one ngspice thread a run on all cores.
``signoff/integrator.toml`` (DRC, LVS, the noise of the drawn integrator and
its layout fault) runs beside ``signoff/dabtrim.toml``, whose last runs leave
cores idle. Almost all of the time goes into the whole-macro transients of
``signoff/dabtrim.toml``, so their simulation rate sets the budget.

Simulation rate
---------------

The rate is microseconds of whole-macro simulation per CPU minute at tt, at
the benches' settings (reltol 1e-4, 5 ns step limit, trtol 50). Eight 10 us
runs of the dc deck from its settled start, started together on the eight
cores on 2026-12-23 at 05:14, took 75 to 81 s each on Magic's extraction of
the integrator (7.6 us a CPU minute). Each gate finger of that extraction
was a transistor of its own, 222 where the schematic has 82. Merged back
into one device each (``dabtrim.merge``, design notes), one such run took
62 to 70 s against 77 to 87 s, four of each in turn with the machine loaded
by about eight other simulations, and the whole dc bench at tt took 337 s
against 487 s side by side. The trim windows run at a 1 ns step: a trim
sample of seven 13.25 us windows took 2153 CPU-seconds on Magic's
extraction, 2.6 us a CPU minute.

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
each window (``dabtrim.measure.balanced_average``). On one 60 us run at tt,
code 32 and no mismatch, sliding 13-period windows from 2 us on scattered by
0.60 mV (standard deviation) as plain averages and by 0.03 mV with the
correction.

With the scatter gone, the simulator's own error shows. One 26 us run at tt,
read in the corrected 13-period window from 5.2 us, at other settings (runs of
2026-12-22 between 19:14 and 20:20 on the design before the integrator's
shields, five to eight simulations at once, so the times compare only
roughly):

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

A 1 ns step or trtol 20 brings the window near reltol 1e-5, and the trim
bench runs at a 1 ns step. KLU stopped on a singular matrix at the operating
point of a mismatch sample and is not used.

Short windows
~~~~~~~~~~~~~

Once the C1 term is off, a window reads the mean input current, and the idle
stream's partial cycle at its ends stays in it (up to 0.49 mV at 8 periods
and 0.85 mV at 5). Each window is therefore read twice, half a stream period
apart, and the pair averaged, so its partial cycles are high for as long as
they are low. Sample 1 (seed 1) at tt, run on 2026-12-23 on Magic's
extraction with its seven 26 us transients kept, gave the worst difference
from the 13-period window from 5 us, over the seven windows, of 0.100 mV at
4 periods, 0.050 mV at 5, 0.108 mV at 6 and 0.080 mV at 8, each read from
5 us. Every variant chose code 32, and the fingerprints agreed in every
process. The bench reads 5 periods from 3.4 us, which ends each window a
tenth of a carrier period after the bridge's rising edges (windows whose
ends fall within 50 ns of a bridge edge read up to 0.6 mV off, because the
correction reads C1 while the virtual grounds step), and a window now stops
at 11.6 us.

The same sample at reltol 1e-4 and 1e-5, both at a 1 ns step, read from the
same transients (mV):

.. list-table::
   :header-rows: 1

   * - Window
     - 13 periods from 5 us, 1e-4
     - 5 periods from 3.4 us, 1e-4
     - 5 periods from 3.4 us, 1e-5
     - 1e-4 less 1e-5
   * - code 16, 27 C, 1.2 V
     - -20.042
     - -20.042
     - -20.146
     - +0.104
   * - code 48, 27 C, 1.2 V
     - +19.796
     - +19.829
     - +19.765
     - +0.064
   * - code 32, 27 C, 1.2 V
     - -0.146
     - -0.146
     - -0.230
     - +0.084
   * - code 32, 0 C, 1.1 V
     - +0.168
     - +0.154
     - +0.020
     - +0.134
   * - code 32, 0 C, 1.32 V
     - -0.224
     - -0.238
     - -0.375
     - +0.136
   * - code 32, 70 C, 1.1 V
     - -0.185
     - -0.176
     - -0.318
     - +0.141
   * - code 32, 70 C, 1.32 V
     - -0.515
     - -0.463
     - -0.623
     - +0.160

Every window agrees with reltol 1e-5 within 0.16 mV, inside the 0.2 mV that
the bench needs. On the design before the shields and the sense delay, two
holds of this sample at 1.1 V had parted by 0.30 and 0.47 mV. A 26 us window
took about 540 s at reltol 1e-4 and 1110 to 1230 s at 1e-5. reltol 3e-5 on
the four holds took 418 to 504 s against 307 s at 1e-4 for a 13.25 us window
and brought them within 0.084 mV of 1e-5, which the budget does not need.
These comparisons ran on Magic's extraction. The merged netlist that CI
simulates draws its mismatch differently, so its samples are not the same
draws.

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

The tone runs at reltol 1e-3, set in its own deck. Against reltol 1e-4 on the
same netlist (Magic's extraction, 2026-12-23), the amplitude error read
0.880 % against 0.912 % at tt, and 1.320, 1.331 and 0.653 % at slow_cold,
slow_hot and fast_cold against 1.32, 1.28 and 0.66 % in the clean-clone CI
run of 2026-12-22 at 21:27, so it moved by about 0.05 % at most against limits of
3 and 5 %. The run at tt took 17 minutes against 29 minutes at 1e-4, side
by side. The power bench was tried at reltol 1e-3 too and is not run so: at
fast_cold and slow_hot on the merged integrator it took 0.4 of the time and
moved efficiency by only 0.1 %, but the peak switch voltage read 5 and 9 mV
lower and the VDDP excursion 3.6 and 3.2 % against 4.1 and 4.7 %, so the
looser tolerance steps over the rail ringing that those rows judge.

Runs
----

Wall time of each run in the clean-clone CI run of 2026-12-23 at 08:01
(``.ci/run`` with an empty HOME, commit "Integrator bench servo with a DC gain
of 2400, and a guard on the virtual grounds, servo and supply current; trim
and CI-time docs follow the short windows"), taken from the times of each
run's first and last files. Nothing else ran on the machine. signoff runs
eight benches at a time and took the first four trim samples and the four dc
runs first. Each trim sample forks two and then five processes, so up to 24
simulations shared the eight cores in the first 25 minutes. The start is the
minute of the run's first file after signoff began the whole macro's
configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Start
   * - dc (62 us)
     - 13.5 min
     - 14.4 min
     - 13.8 min
     - 13.9 min
     - 0
   * - power (31 us, 1 nH pins)
     - 11.7 min
     - 12.0 min
     - 11.3 min
     - 6.0 min
     - 14 to 24
   * - idle (46 us)
     - 12.4 min
     -
     -
     -
     - 13.5
   * - fullscale (26 us, 1 nH pins, trtol 7)
     - 5.4 min
     - 5.3 min
     - 5.4 min
     - 5.5 min
     - 24 to 26
   * - tone (181 us, reltol 1e-3)
     - 10.6 min
     - 10.8 min
     - 10.4 min
     - 10.0 min
     - 26 to 30
   * - integrator (9.2 us)
     - 2.4 min
     - 3.1 min
     - 2.3 min
     - 2.5 min
     - 30 to 31

The eight trim samples (seven 11.6 us windows each at a 1 ns step, two and
then five in forked processes) took 12.7 to 12.9 minutes (samples 1 to 4,
from the start) and 11.6 to 12.4 minutes (samples 5 to 8, from minute 13).
The longest single run was dc at slow_cold, 14.4 minutes, against the 25
minutes that a run may take. The block benches and the planted start-up fault
take seconds each. ``signoff/integrator.toml`` ran beside them and was done
in the first minute.

Wall time
---------

The clean-clone CI run of 2026-12-23 at 08:01 took 2412 s (40 minutes) on
eight cores and exited 0, with SIGNOFF OPEN for dabtrim (only the pending
rows of the model and the trim engine fail) and SIGNOFF PASS for the drawn
integrator. The whole macro's configuration took 2395 s of it. The last ten
minutes ran the four tones and the integrator benches on a half-empty
machine. signoff started the benches in the order of the first rows that read
them in the locked file (dc, trim, idle, power, fullscale, noise, then tone),
not in the order of signoff/dabtrim.toml.

Against the run of 2026-12-22 at 21:27 (88 minutes), the merged integrator,
the 5-period trim windows from 3.4 us and the tone at reltol 1e-3 brought
the trim samples from 36 to 49 minutes to 12 to 13, the tones from 21 to 23
minutes to 10 to 11, and the power runs from 9 to 22 minutes to 6 to 12. A
first clean-clone run of the same changes at 07:04, before the integrator
bench's servo was mended, took 2447 s and failed only on that bench's
operating point at slow_cold (doc/design_notes.rst). The model's benches and
the trim engine's flow will add to this time when they are built.

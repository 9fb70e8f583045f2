CI time
=======

CI runs ``make test``: the unit tests, the integrator layout from its script,
its extraction with the fingers merged back, and then ``signoff run`` on the
three configurations in ``signoff/`` with one ngspice thread a run on all
cores. ``signoff/integrator.toml`` (DRC, LVS, the noise of the drawn
integrator and its layout fault) and ``signoff/crossing.toml`` (the fullscale
bench at the ff_wcs_cold crossing) run beside ``signoff/dabtrim.toml``, whose
last runs leave cores idle. Almost all of the time goes into the whole-macro
transients of ``signoff/dabtrim.toml``, so their simulation rate sets the
budget. The latest clean-clone run, of 2026-12-25 at 08:34, took 43.4
minutes (the last section), inside the 45 minutes that CI may take; the run
of 2026-12-24 at 16:28 took 50.3.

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
against 487 s side by side. The trim windows ran at a 1 ns step: a trim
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
bench ran at a 1 ns step until the study of the later section (Rate of the
parked-gate bridge), which put it at 2 ns. KLU stopped on a singular matrix at the operating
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
process. The bench read 5 periods from 3.4 us (from 1.8 us since, see the
later section), which ends each window a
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

DC windows
----------

The dc bench takes off the charge left on C1 in both of its 13-period
windows, with Rfb C1 read by the model's passives deck at the corner being
run, and judges each window against the stream's own mean over it. Each
window opens at the first bit middle from 5 us after the settled start or
the step on whose two ends sit on one stream level, after a bit of that
level, and 60 ns or more from every bridge edge (design notes). Every later
window of that kind up to the end of its half is read too, and the largest
move of gain_error among them is printed as gain_settling_pct. Windows from
1 us after the settled start or the step on move gain_error by at most
0.023 %, so the figure has settled to well within 0.1 % of full scale at every
corner. Runs of 2026-12-23 on the merged extraction of the integrator, three
at a time beside other simulations, tt, slow_cold and slow_hot from 15:33 and
fast_cold from 15:41:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rfb C1
     - gain_error
     - gain_settling_pct
     - Windows from 1 us on
     - dc_overshoot
     - Wall time
   * - tt
     - 4.01 us
     - 0.529 %
     - 0.007 %
     - 0.514 to 0.535 %
     - 12.7 %
     - 5.0 min
   * - slow_cold
     - 4.83 us
     - 0.479 %
     - 0.013 %
     - 0.463 to 0.492 %
     - 14.6 %
     - 5.5 min
   * - slow_hot
     - 4.89 us
     - 0.567 %
     - 0.009 %
     - 0.543 to 0.576 %
     - 14.8 %
     - 5.4 min
   * - fast_cold
     - 3.24 us
     - 0.510 %
     - 0.003 %
     - 0.504 to 0.511 %
     - 15.7 %
     - 7.8 min

The plain windows of the same transients read 1.275, 1.726, 1.800 and
0.391 % against the nominal densities. The transient is the one that the
bench ran before, with four more nodes saved, the passives deck adds 2 to
8 s and the windows take under a second, so the wall times above follow the
machine's load (the same transient at tt took 4.3 minutes at 15:18).
dc_overshoot is still read from the plain per-period averages, but now
against the corrected levels, where those averages end up, so it reads 0.9
to 2.9 % higher than before (10.8, 11.9, 11.9 and 14.8 %).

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

Model and engine benches
------------------------

The model's two benches start with the block simulations that give the
model its parameters at the corner (``dabtrim.blocks``): nine short decks,
three at a time. At tt the three virtual-ground charge runs (5.8 us of the
integrator leaf at a 1 ns step, one for each output level) took 57 to 84 s
each, the comparator 43 s, the bridge 30 s and the other six 17 s together,
on a machine with about eight other simulations. The charge runs at a 2 ns
step moved every charge by at most 0.004 fC but took no less time, because
their steps are set by the 1 ns stream edges, so they stay at 1 ns. The
model itself then runs a 2.5 ms record in about 20 s.

Times of single runs on 2026-12-23 (wall time, with the load average of the
machine at the time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time
     - Load
   * - model_thd, each of the four corners
     - 134 to 319 s
     - 8 to 17
   * - agreement, each of the four corners (one 29 us whole-macro transient at a 5 ns step, the block simulations and the model)
     - 632 to 662 s
     - about 17
   * - engine_sim
     - 13 s
     - 1 to 9
   * - engine_reset
     - under 1 s
     - 1 to 9
   * - engine_flow (two cores)
     - 140 s
     - 1 to 9

The agreement bench reads its transistor windows as the dc bench does, with
the charge left on C1 taken off and quiet ends, each at the first such start
within one carrier period of its planned one (2.6 us after the settled start,
and 8 us after the step at 12.8 us), so its transient now runs 30.6 us. We
ran that transient on to 62 us at tt and slow_cold on 2026-12-23 at 15:27.
5-period windows with quiet ends read within 0.2 mV of one another from 2 us
after the settled start on, and within 0.34 and 0.37 mV from 8 us after the
step on (-2.60 to -2.94 mV and -2.15 to -2.52 mV against their stream), so no
settling tail is left in either point. 5-period windows with any ends read
from -1.3 to -4.2 mV over the same span, and the old fixed 0.75 window read
-1.65 and -0.98 mV. The agreement row's 1 % of full scale is 9 mV. The
model has no C1 voltage to take off, but run to 546 carrier periods with the
block parameters of the agreement runs at tt and slow_cold, its 130-period
windows from period 26 on (where the bench reads it) came within 0.45 mV of
one another with no trend, so its point carries no tail either. With these windows the bench read error_pct_fs of 0.208, 0.107,
0.202 and 0.228 % at tt, slow_cold, slow_hot and fast_cold (2026-12-23 from
15:39, 15:52, 15:59 and 16:23, 5.5, 6.0, 5.5 and 4.5 minutes), against 0.087,
0.052, 0.060 and 0.101 % in the clean-clone CI run of 13:34, because the 0.75 point no longer sits on a
window end that happened to read near the model.

Longer runs outside CI, on 2026-12-23: ``make tester`` (32 samples, three
trim windows each at a 1 ns step) took 2174 s on the eight cores beside the
model's records, and ``make model-records`` about 2000 s for each corner,
the four corners at once beside the tester.

Runs
----

Wall time of each run in the clean-clone CI run of 2026-12-23 at 13:34
(``.ci/run`` with an empty HOME, commit "Curve deck test reads its own case
instead of a built stream; datasheet table takes one view for a whole
configuration"), taken from the times of each run's first and last files.
Nothing else ran on the machine. signoff runs eight benches at a time and
took the four dc runs and the first four trim samples first. The start is the
minute of the run's first file after signoff began the whole macro's
configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time, each of the corners that it runs
     - Start
   * - dc (62 us)
     - 10.1 to 10.8 min
     - 0
   * - idle (46 us)
     - 9.8 min
     - 10
   * - power (31 us, 1 nH pins)
     - 6.5 to 9.2 min
     - 10.5 to 18.5
   * - fullscale (26 us, 1 nH pins, trtol 7)
     - 5.2 to 6.2 min
     - 19
   * - model_thd (block simulations and the model)
     - 2.6 to 3.3 min
     - 20
   * - agreement (29 us whole macro, block simulations, model)
     - 4.6 to 5.2 min
     - 22.5 to 24
   * - tone (181 us, reltol 1e-3)
     - 8.3 to 8.9 min
     - 25 to 26
   * - integrator (9.2 us)
     - 2.2 to 2.8 min
     - 28.5
   * - engine_sim, engine_reset, engine_flow
     - 0.2 min, under 1 s, 2.6 min
     - 

The eight trim samples (seven 5-period windows each at a 1 ns step, two and
then five in forked processes, with one engine search between them) took
9.2 to 9.7 minutes, samples 1 to 4 from minutes 1 to 4 and samples 5 to 8
from about minute 9. The longest single run was dc at slow_hot, 10.8
minutes, against the 25 minutes that a run may take. The noise, stability
and start-up benches take seconds each. The three planted faults ran at the
end and took 228 s together. ``signoff/integrator.toml`` ran beside them and
was done in the first minutes.

Wall time
---------

The clean-clone CI run of 2026-12-23 at 13:34 took 2311 s (38.5 minutes) on
eight cores and exited 0, with 180 unit tests passed, SIGNOFF PASS for
dabtrim (25 of 25 rows of the specification and 3 of 3 planted faults,
among them the model fault and the engine fault) and SIGNOFF PASS for the
drawn integrator. This is within the 45 minutes that CI may take, but above
the aim of 30 minutes. A first run of the same work at 13:33 failed in the
unit tests, because a test of the efficiency curve read a stream from
build/, which a clean clone does not have yet; the test now reads its own
deck from tests/cases/.

Against the run of 2026-12-23 at 08:01 (2412 s, without the model and the
engine), the model's benches (about 2.5 to 5 minutes each), the engine's
flow and the faults were added The dc runs took 10.1 to 10.8 minutes
against 13.5 to 14.4 then, and the tones 8.3 to 8.9 against 10.0 to 10.8;
the cause of that difference was not looked into.

Run on the bridge with parked gates
-----------------------------------

The clean-clone CI run of 2026-12-23 at 18:21 (commit 2185207, the bridge
with its switch gates parked near threshold in the dead time, the MOS bank
on VDDP and the settled DC windows) ran every whole-macro simulation about
1.6 times as long as the run of 13:34, in the same order and with the same
number of simulations at once: dc 15.7 to 18.5 minutes (10.1 to 10.8 before),
the trim samples 14.2 to 15.2 (9.2 to 9.7), idle 15.6 (9.8), power 16.7 to
18.9 at three corners and 6.4 at fast_cold (6.5 to 9.2), fullscale 4.3 to
5.5 (5.2 to 6.2), model_thd 3.6 to 4.3, agreement 2.0 to 4.5, tone 7.5 to
10.6 (8.3 to 8.9) and the integrator 0.1 to 3.6 minutes. The tones started
43 minutes in, so the run took more than the 45 minutes that CI may take.
The longest single run, dc at slow_cold, took 18.5 minutes, under the 25
minutes that a run may take. The slowdown has not been measured on its own
yet; the new gate drive, whose switches conduct in their analog range
through every dead time, is the first suspect.

The run took 3868 s (64 minutes) and exited 2. The unit tests (209) passed
and signoff/integrator.toml ended SIGNOFF PASS. signoff/dabtrim.toml ended
SIGNOFF FAIL: 23 of 25 rows passed, while thd and model_agreement gave no
value at slow_cold because the model's bridge deck read its dead-time step
at the wrong moment (design notes), and the model fault could not be judged
for the same reason. Every other row was met at every corner.

Rate of the parked-gate bridge
------------------------------

Ten microseconds of the dc deck from its settled start at tt, eight
simulations at once on the eight cores (2026-12-23, 20:43, plain ngspice on
the merged integrator), took 70 s on the present bridge and 63 s on the
bridge with clamps, with 6289 and 6253 timepoints: the drive's extra
devices cost about 12 % a step and no steps. The power deck, whose pins
are 1 nH each, took twice the steps on the present bridge: 8188 timepoints
for its first 3 us against 4541, with about a hundred steps under 100 ps
at every stream edge against forty. Swapping the banks and tying the two
grounds together showed the cause:
with the MIM bank's bottom plates gone, nothing tied the analog rails to
the bridge's, and the analog part rang on its own pins (design notes,
Analog rails floating on their pins). With the bank's n-well on the
substrate (VSSA) the deck ran 1560 timepoints a microsecond against 2730.

CPU time of single benches at tt, each in a cgroup of its own, nine to
eleven benches and 18 to 20 simulations at once from 21:02 (so each took
longer than it would alone):

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Wall time
   * - trim, two samples
     - 2210 s
     - 629 s
   * - tone
     - 705 s
     - 1005 s
   * - fullscale, n-well on VSSP / on VSSA
     - 583 s / 334 s
     - 886 s / 637 s
   * - agreement
     - 481 s
     - 593 s
   * - idle
     - 377 s
     - 676 s
   * - dc
     - 363 s
     - 665 s
   * - power, n-well on VSSA
     - 352 s
     - 654 s
   * - model_thd
     - 310 s
     - 251 s

The trim bench takes about 1100 CPU-seconds a sample, eight samples in CI,
so it sets most of the budget. Read again from the same transients,
windows from 1.8 us instead of 3.4 us moved every one of the 28 windows
(seven a sample, samples 1 and 2, at reltol 1e-4 and 1e-5) by at most
0.034 mV, so a window now runs 10.05 us instead of 11.65 us. The two
samples were then run at a 5 ns and a 2 ns step (21:30 and 23:04), and
each window from 1.8 us compared with the same window at reltol 1e-5 and a
1 ns step (3951 CPU-seconds for the two samples):

.. list-table::
   :header-rows: 1

   * - Step, reltol 1e-4
     - Windows above reltol 1e-5 (mV), fourteen windows
     - Codes
     - CPU time, two samples
   * - 1 ns
     - 0.065 to 0.189
     - 33, 31
     - 2210 s (to 11.65 us)
   * - 2 ns
     - 0.033 to 0.144
     - 33, 31
     - 1404 s (to 10.05 us)
   * - 5 ns
     - 0.072 to 0.232
     - 33, 31
     - 1498 s (to 11.65 us)

At 2 ns ten of the fourteen windows sit nearer reltol 1e-5 than at 1 ns,
and the other four no more than 0.03 mV further from it. The 2 ns runs took
0.74 of the CPU time of the 1 ns runs scaled to the same span (the two ran
at different loads of the machine), so the trim bench now runs a 2 ns step.
5 ns reads up to 0.23 mV high, past the 0.2 mV that the bench allows.

The model's block simulations ran twice at each corner, once for model_thd
and once for agreement, on the same header, cells and corner, and the
agreement bench ran a 30.6 us whole-macro transient of its own beside the
dc bench's 62 us transient of the same density step. Whichever of two
benches reaches a corner first now runs such a simulation and keeps its
result under build/shared, keyed by the header, the cells, the deck and the
project's sources (``dabtrim/shared.py``); the other waits on a lock and
takes it. The agreement bench reads its windows from the dc bench's
transient (2.6 us after the settled start and 8 us after the step at
31 us), and at tt read error_pct_fs 0.222 % against 0.219 % from its own
transient (runs of 23:06).

Clean-clone CI run at 22:09
---------------------------

The clean-clone CI run of 2026-12-23 at 22:09 (commit c6fc33f less the
README, with the bank's n-well on VSSA, gear on the fullscale bench, the
crossing configuration, trim windows from 1.8 us at a 1 ns step and the
block runs shared) took 3097 s (51.6 minutes) and exited 0: 212 unit
tests passed, SIGNOFF PASS for dabtrim (25 of 25 rows, 3 of 3 faults), for
the crossing (2 of 2 rows) and for the integrator. signoff's spec check took
2774 s and the faults 299 s. signoff starts the runs in the order of the
rows, eight at a time, so the tones started 31.5 to 32.8 minutes in and
ran 11.2 to 13.5 minutes each with cores left idle around them; the model
fault, run after every row, took 5 minutes more. Wall time of each run
(minutes after the first dc run started):

.. list-table::
   :header-rows: 1

   * - Runs
     - Start
     - Wall time
   * - dc, four corners
     - 0
     - 13.3 to 16.7
   * - trim samples 1 to 4, 5 to 8
     - 0, 11.0 to 11.3
     - 11.0 to 12.2
   * - idle
     - 13.2
     - 12.1
   * - power, four corners
     - 14.7 to 23.2
     - 7.0 to 12.7
   * - fullscale, four corners
     - 23.3 to 25.3
     - 7.2 to 8.5
   * - model_thd, four corners
     - 25.7 to 29.0
     - 3.0 to 3.5
   * - agreement, four corners
     - 29.8 to 30.8
     - 3.0 to 5.2
   * - tone, four corners
     - 31.5 to 32.8
     - 11.2 to 13.5
   * - integrator, four corners; engine_flow
     - 34.1 to 37.2
     - 2.4 to 3.6
   * - fullscale at ff_wcs_cold (signoff/crossing.toml)
     - 0
     - 20.5

The longest single run was the crossing's fullscale run, 20.5 minutes,
under the 25 minutes that a run may take. The run took longer than the 45
minutes that CI may take, because everything before the tones in the order
of the rows decides when they start; the trim step and the shared dc
transient above take about 50 CPU-minutes out of that part.

Clean-clone CI run at 23:15
---------------------------

The clean-clone CI run of 2026-12-23 at 23:15 (commit e78fe9b: the above,
with the trim bench at a 2 ns step and the agreement bench on the dc bench's
transient) took 2536 s (42.3 minutes) on eight cores and exited 0: 215 unit
tests passed, SIGNOFF PASS for dabtrim (25 of 25 rows, 3 of 3 faults), for
the crossing (2 of 2 rows) and for the integrator. signoff's spec check took
2239 s and the faults 277 s. Nothing else ran on the machine. Wall time of
each run (minutes after the first dc run started):

.. list-table::
   :header-rows: 1

   * - Runs
     - Start
     - Wall time
   * - dc, four corners
     - 0
     - 12.7 to 17.5
   * - trim samples 1 to 4, 5 to 8
     - 0, 8.7 to 9.0
     - 8.7 to 9.5
   * - idle
     - 12.7
     - 9.0
   * - power, four corners
     - 13.6 to 18.0
     - 4.9 to 8.7
   * - fullscale, four corners
     - 18.1 to 21.7
     - 6.2 to 7.6
   * - model_thd, four corners (the block runs of both model benches)
     - 21.8 to 24.4
     - 2.5 to 3.1
   * - agreement, four corners (block parameters and dc transient taken)
     - 24.6 to 25.2
     - 0.6 to 1.3
   * - tone, four corners
     - 25.5 to 25.7
     - 9.3 to 11.6
   * - integrator, four corners; engine_flow
     - 26.6 to 29.2
     - 2.3 to 3.1
   * - fullscale at ff_wcs_cold (signoff/crossing.toml)
     - 0
     - 18.6

The tones started six minutes earlier than at 22:09 and the spec check took
535 s less. The longest single run was the crossing's fullscale run, 18.6
minutes, and then dc at fast_cold, 17.5 minutes, under the 25 minutes that
a run may take. The wall time is inside the 45 minutes that CI may take and
above the aim of 30 minutes. What is left past the aim is mostly the order:
the tones take about ten minutes on their own at the end, and the model
fault, which runs the block simulations of the patched integrator at every
corner after all rows, about five.

A second clean-clone run of the same design, at 00:23 (commit a6e73a7, which
changes only README and doc/ after e78fe9b), took 2690 s (44.8 minutes) and
exited 0 with the same verdicts: SIGNOFF PASS for dabtrim (spec check
2384 s, faults 279 s), the crossing and the integrator. The dc runs took 14.8
to 18.5 minutes and the crossing's fullscale run 19.9 minutes, the longest.
The same work took 6 % longer than at 23:15 on the same machine with nothing
else running, which leaves it just inside the 45 minutes; the margin is
thin, and the aim of 30 minutes stays open.

Clean-clone CI run of 2026-12-24
--------------------------------

The clean-clone CI run of 2026-12-24 at 16:28 (commit 7a5a4c2, whose circuits,
benches and configurations are those of e78fe9b but for a comment) ran ``.ci/run`` with an
empty HOME on an eight-core AMD EPYC host with nothing else running. It
exited 0 after 3028 s, of which ``make test`` took 3018 s (50.3 minutes):
215 unit tests passed, SIGNOFF PASS for dabtrim (25 of 25 rows, 3 of 3
faults, spec check 2613 s and faults 372 s), for the crossing (spec check
1283 s) and for the integrator. Every row read as in the run of 23:15 to
the digits that the README gives.

The whole run took about 20,300 CPU-seconds (338 CPU-minutes), read from
/proc/stat over the run on a host booted four minutes before it. The
``time`` of ``.ci/run`` counts only 4231 s, because signoff's runs leave the
process tree of ``.ci/run``. Up to about 25 simulations ran at once in the
first ten minutes, while the eight trim samples forked their windows beside
the dc runs and the crossing.

The host's rate was taken just after the run: eight 10 us runs of the dc
deck from its settled start at tt, started together on the eight cores and
run through ``dabtrim.session`` in 2 us segments, took 61 to 72 s each and
523 CPU-seconds together, 9.2 us a CPU minute. Plain ngspice stopped on a
timestep too small at 1.87 us on the same deck, so this figure is not taken
the same way as the 70 s of 2026-12-23 at 20:43 above.

.. list-table::
   :header-rows: 1

   * - Runs
     - Start
     - Wall time
   * - dc, four corners
     - 0
     - 14.1 to 20.3
   * - trim samples 1 to 4, 5 to 8
     - 0, 10.3 to 10.7
     - 10.0 to 10.8
   * - idle
     - 14.1
     - 10.7
   * - power, four corners
     - 16.5 to 20.3
     - 6.1 to 9.5
   * - fullscale, four corners
     - 20.4 to 24.8
     - 7.7 to 9.3
   * - model_thd, four corners
     - 24.9 to 28.3
     - 3.2 to 4.0
   * - agreement, four corners
     - 29.0 to 29.7
     - 0.1 to 1.5
   * - tone, four corners
     - 29.8 to 30.2
     - 10.5 to 13.2
   * - integrator, four corners; engine_flow
     - 31.3 to 34.2
     - 2.4 to 3.3
   * - fullscale at ff_wcs_cold (signoff/crossing.toml)
     - 0
     - 21.3

The whole-macro runs took 9 to 24 % longer than at 23:15 (the ends of each
range against the same ends) and model_thd
28 % longer. The run missed the 45
minutes that CI may take, and two single runs took over 20 minutes: the
crossing's fullscale run (21.3 minutes, against a ``minutes`` of 30) and dc
at fast_cold (20.3 minutes, against 40). Neither ``minutes`` is three times
its run time. These stay open.

Clean-clone CI run of 2026-12-25
--------------------------------

The clean-clone CI run of 2026-12-25 at 08:34 (commit e6a6ad5, whose
integrator layout carries substrate strips under its widest NMOS, so every
whole-macro run simulates a new extraction) ran ``.ci/run`` with an empty
HOME on an eight-core AMD EPYC host booted half an hour before, with nothing
else running. It exited 0 after 2604 s (43.4 minutes): 215 unit tests
passed, SIGNOFF PASS for dabtrim (25 of 25 rows, 3 of 3 faults, spec check
2271 s and faults 311 s), for the crossing (spec check 1016 s) and for the
integrator. The figures are in the README and doc/characteristics.rst.

The whole run took about 17,690 CPU-seconds (295 CPU-minutes), read from
/proc/stat over the run. Thirty minutes in, the load average stood at 8.8,
10.6 and 11.7 over one, five and fifteen minutes, so more simulations than
cores ran at once in the first half of the run, while the trim samples
forked their windows beside the dc runs and the crossing.

The host's rate was taken just after the run, as on 2026-12-24: eight 10 us
runs of this run's dc deck at tt through ``dabtrim.session`` in 2 us
segments, started together, took 56 to 79 s each and about 497
CPU-seconds together, 9.7 us a CPU minute against 9.2 on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Runs
     - Start
     - Wall time
   * - dc, four corners
     - 0
     - 12.5 to 15.9
   * - trim samples 1 to 4, 5 to 8
     - 0, 8.5 to 9.1
     - 8.4 to 9.1
   * - idle
     - 12.5
     - 9.1
   * - power, four corners
     - 14.3 to 17.0
     - 6.1 to 8.7
   * - fullscale, four corners
     - 17.1 to 21.5
     - 7.9 to 9.0
   * - model_thd, four corners
     - 22.0 to 23.8
     - 3.0 to 3.9
   * - agreement, four corners
     - 25.6 to 25.8
     - 0.1 to 0.7
   * - tone, four corners
     - 25.9 to 26.5
     - 10.0 to 11.3
   * - integrator, four corners; engine_flow
     - 26.9 to 29.6
     - 2.3 to 2.8
   * - fullscale at ff_wcs_cold (signoff/crossing.toml)
     - 0
     - 16.9

Times are in minutes from the first run's start, read from the run
folders' file times. No single run took 20 minutes. The crossing's
fullscale run (16.9 minutes against a ``minutes`` of 30) and dc at
fast_cold (15.9 against 40) still have no ``minutes`` of three times their
run time, nor have power and fullscale (30) and split_rail (40); these stay
open.

Clean-clone CI run of 2026-12-25 at 12:41
-----------------------------------------

The clean-clone CI run of 2026-12-25 at 12:41 (commit 91e2a28, whose
change from e6a6ad5 is in documents and one docstring only) ran
``.ci/run`` with an empty HOME on the same eight-core host, with nothing
else running. It exited 0 after 2538 s (42.3 minutes): 215 unit tests
passed, SIGNOFF PASS for dabtrim (25 of 25 rows, 3 of 3 faults, spec check
2240 s and faults 272 s), for the crossing (spec check 957 s) and for the
integrator. The datasheet tables generated from its figures match those
of the run at 08:34 in every figure. The whole run took about 17,280
CPU-seconds (288 CPU-minutes), read from /proc/stat over the run.

The host's rate was taken just after the run in the same way as at 08:34:
eight 10 us runs of this run's dc deck at tt, started together, took 53 to
59 s each and about 447 CPU-seconds together, 10.7 us a CPU minute.

The longest runs, from the run folders' file times: dc at slow_cold 16.0
minutes, the crossing's fullscale 15.9, dc at fast_cold 15.8, slow_hot
13.9 and tt 12.6, tone 9.9 to 11.1. No single run took 20 minutes. The
``minutes`` of three times the run time are still missing as listed
above.

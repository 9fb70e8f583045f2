Design review
=============

The plan was reviewed before any circuit work by readers who had only the
specification and the plan. Each finding below was worked by hand through a
concrete case, and the plan was fixed before the first circuit. The last column
names the bench or test that now covers the case, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise bench with DIN static and the Rfb ends at VDD/2: the virtual
       grounds sit at 0.75 V and 0.30 V, OTA1 has no DC path through C1 and
       rails, and the noise row reads about 1000 times low and passes. The
       OTA1 and OTA2 stability benches had the same hole.
     - high
     - Every block bench around an integrator closes a bench-only DC servo
       (crossover below 1 Hz) and prints the operating point it found. A
       railed amplifier output fails the bench instead of giving a figure.
     - noise, ota1_loop, ota1_cm, ota2_loop, ota2_cm benches; the rail guard
       in ``dabtrim.loop`` and its test ``test_command_refuses_railed_output``
   * - R2
     - Trim at 27 C, 1.2 V with +4.0 mV untrimmed: keeping a bit only when
       the count is not positive ends on code 28 (-1.12 mV), not code 29
       (+0.16 mV), and the error budget grows to 2.18 mV.
     - high
     - Keep a bit when the count is at most +4 (half an LSB at 1.2 V).
       Rinj = 10.8 Rfb gives -41.7 to +40.4 mV.
     - trim bench (row offset_trimmed), whose code now comes from the
       engine's RTL; engine_sim (row engine_bench) with offsets on both
       sides of code boundaries, both signs and both ends of the span, and
       the planted keep-sign fault
   * - R3
     - CI time: 80 full-loop runs of 4 CPU minutes on 8 cores take 40
       minutes, and one trim sample of seven transients came to 28 minutes
       against the 30-minute limit of a run.
     - high
     - A run table for each bench, four transients for each trim sample,
       settled starts except idle, start-up and tone, and the simulation rate
       measured first.
     - doc/ci_time.rst, with the rate, each run's time and the CI wall time
       (88 minutes on 8 cores: under the 120-minute limit, over the
       30-minute aim, which stays open)
   * - R4
     - Efficiency at slow_hot and 8 mW: the load current never reverses, so
       all four dead times a period run on body diodes, and the 87% of the
       plan was about 84%.
     - medium
     - Dead time from 3 ns (fast_cold) to 8 ns (slow_hot), switches of at
       most 1.2 ohm at slow_hot, diode and pin losses in the budget.
     - power bench at every corner; the comparator bench prints the dead
       time at each corner
   * - R5
     - Offset windows of 16 to 40 carrier periods: the idle stream's ripple
       beats with the carrier at 0.384 fc and moves the average by 0.3 to
       0.65 mV.
     - medium
     - Average over multiples of 13 carrier periods.
     - trim and dc benches; ``test_average_removes_beat_at_0384_of_carrier``
       in ``tests/test_measure.py``
   * - R6
     - Input assistant from the master current VDD/(2 R0) at fast_cold,
       1.32 V: 10% high from supply alone, so OTA1 supplies about 12% of the
       input current steps.
     - medium
     - The input assistant comes from a VREF/R replica.
     - integrator bench, which prints the assistance error

A second reading of the plan and the specification, again without
simulation, gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Assistants steered with the wrong polarity: OTA1 must then supply
       about 13 uA per side instead of under 10% of 6.6 uA, and its virtual
       grounds jump at every stream and bridge edge. That error is the
       distortion the assistants exist to remove, but no parameter of the
       planned model describes it, so model_thd would not move, while DC
       gain, tone amplitude and DC agreement on transistors hide it behind
       the outer loop.
     - high
     - The model's first integrator takes the virtual-ground error charge
       per edge, against stream state, bridge state and output level, from
       an integrator bench with its assistants switching at each corner.
     - model_thd (row thd): ``dabtrim.blocks`` measures the charges at
       three output levels at each corner, and the planted fault with the
       feedback assistant's gates swapped raised them from 0.6 to 0.9 fC to
       77 to 88 fC and took the model's THD at tt from -78.9 to -53.7 dB

The review of the first whole-loop landing read the landed netlists, benches
and CI record. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 35 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI took 88 minutes on 8 cores, with trim samples of 36 to 39 minutes
       and tone runs of 24 to 31 minutes.
     - high
     - The tone runs 6.25 kHz (100 carrier periods, 191 us against 231 us).
       A 12.5 kHz tone would halve it but reads +4.6% at tt, past
       function_tt. A trim sample forks its four holds into processes of
       their own once its code is chosen, and each prints the mismatch of
       two master-bias devices, which must agree with the parent's.
       The tone window starts 20 us in (181 us a run) and the tone runs at
       reltol 1e-3, which moved its error by about 0.05 % at most. Power
       stays at 1e-4, because 1e-3 read its rail excursions and switch
       voltages low. The extracted integrator is simulated with its fingers
       merged back (1.45 times faster), and trim windows are 5 carrier
       periods from 3.4 us (1.8 us since E1), each read as a pair half a stream period apart
       with the charge on C1 taken off. The clean-clone CI run of 2026-12-23
       at 08:01 took 40 minutes, its longest run 14.4 minutes.
     - doc/ci_time.rst: rate, each run, CI wall time
   * - D2
     - The power bench measured 7.69 mW, not 8 mW.
     - medium
     - Density 0.804, and the bench prints load_mw.
     - power bench at every corner
   * - D3
     - bias_startup read 0 us because it was counted from the end of a
       100 us ramp that the master current follows, so a start-up that took
       50 us would have passed.
     - medium
     - The startup bench also runs a 1 us ramp and prints settle_us as the
       slower of the two, with each ramp's figure beside it.
     - startup bench at every corner; the planted start-up fault
   * - D4
     - No bench had the 1 nH package pins, and the rail decoupling went with
       them.
     - high
     - Power and fullscale run on ``benches/packaged_loop.inc``: 0.1 ohm
       and 1 nH on every supply, ground, reference and output pin, with
       on-chip decoupling damped by rppd (VDDA 48.6 pF with 6.4 ohm, VREF
       24.3 pF with 9.1 ohm, VDDP 583 pF plain and 583 pF with 1.85 ohm).
       The pins made power 1.9 times and fullscale 1.6 times as long, so dc,
       idle, tone and trim keep 0.1 ohm pins. The power bench prints each
       rail's worst excursion from its pin.
     - power and fullscale at every corner
   * - D5
     - An off bridge switch saw about 2.0 V in the dead time at fast_cold,
       against the process specification's minimum NMOS BVDSS of 2.0 V.
     - high
     - First Schottky clamps, which were outside the specification's
       devices (E2) and are gone. Each switch gate now rests just below
       threshold in the dead time, so the switch pulled past its rail
       conducts through its channel. The rows switch_voltage and
       switch_voltage_fullscale hold the peak drain-source and drain-gate
       voltage of the four switches under 1.8 V.
     - power and fullscale at every corner
   * - D6
     - The offset rose about 10 mV/V with the supply in every sample, so
       offset_trimmed missed at 1.32 V.
     - high
     - The rise was in the bench. Each hold measured 1.1 V from the
       settled start 6 us in, while the loop still moved by about 1.5 mV,
       and 1.32 V after a step in the same transient. The split-rail run
       (``make split-rail``) shows the bridge following the DAC nodes, with
       +0.25 and +0.46 mV at 1.1 and 1.32 V on both rails. Windows from an
       operating point now start 12 us in, and each hold ramps from
       1.2 V in a transient of its own. The split rails did show that the
       DAC nodes move about 15 mV/V with DIN's high level against VDDA.
     - trim bench, 8 samples; make split-rail; doc/design_notes.rst
   * - D7
     - The bridge injects up to 25 mA into the substrate at each dead time.
     - medium
     - The drawn integrator sits in an n-well ring on VDDA inside a p+
       ring on VSSA. The bridge's own rings and its distance are in
       doc/design_notes.rst for its layout.
     - integrator DRC and LVS (signoff/integrator.toml)
   * - D8
     - The virtual grounds stepped 15 to 18 mV at each bridge edge because
       the feedback assistant switched one dead time after the output.
     - medium
     - The assistant reads the outputs at the far ends of Rfb. The bridge-
       edge charge fell from 4.3 to 1.5 fC at tt on the schematic (stream
       edges 0.16 fC). On the extracted integrator it read 1.2 to 7.9 fC,
       from couplings inside the assistants and the distributed RC of the
       drawn resistor bars. A grounded shield beside every track, Rin and
       Rfb drawn as their eight bars in the schematic too, and a 21 kohm,
       200 fF delay in the assistant's sense bring it to 0.57 to 1.29 fC
       over the corners on the extracted integrator.
     - integrator bench, row vg_bridge_charge at every corner; the model's
       first integrator takes the charge per bridge edge (model_thd)
   * - D9
     - Sub-mV trim averages moved with the simulator's tolerances.
     - high
     - The windows scattered because each left a different charge on C1.
       The bench takes that charge off (Rfb C1 = 4.0 us), which cut the
       scatter of sliding windows from 0.60 to 0.03 mV. With the scatter
       gone, a window at tt read +0.85 mV at the 5 ns step against +0.45 mV
       at reltol 1e-6, and +0.39 mV at a 1 ns step, which the trim bench
       took (since E1 a 2 ns step, which read nearer reltol 1e-5 on samples
       1 and 2). Each window is now read as a pair half a stream period apart,
       which balances the stream's partial cycles, so it can be 5 carrier
       periods long. In sample 1 on the present design every window agrees
       with reltol 1e-5 within 0.16 mV.
     - trim bench; the comparison in doc/ci_time.rst

The review of the drawn-integrator landing read the landed netlists, benches,
layout script and crossing record, and ran a clean-clone CI and a few
whole-macro runs at tt. Its findings and what became of them so far:

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 35 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - CI took 87 minutes, with about 28 simulations on the eight cores for
       the first 40 minutes, before the model's benches and the flow are in.
     - high
     - Done. Whole-macro runs simulate Magic's extraction with its fingers
       merged back into one device each (``dabtrim.merge``, built by ``make
       merged`` and given as the integrator's ``extracted`` netlist in
       signoff/dabtrim.toml only), 1.45 times faster on the dc bench. Trim
       windows are 5 carrier periods from 1.8 us at a 2 ns step, each read
       as a pair half a stream period apart; the tone runs at reltol 1e-3.
       model_thd and agreement share one set of block simulations a corner,
       and agreement reads the dc bench's transient (``dabtrim.shared``).
       The parked-gate bridge had made the power bench twice as long, because
       with the MIM bank gone the analog rails rang on their pins; the bank's
       n-well now ties to the substrate (VSSA). The clean-clone CI run of
       2026-12-23 at 23:15 took 42.3 minutes on eight cores with every model
       and engine bench in, its longest run 18.6 minutes, and a second run
       of the same design 44.8 minutes (doc/ci_time.rst). Open: the aim of
       30 minutes, and the thin margin to 45.
     - doc/ci_time.rst; ``tests/test_merge.py``, ``tests/test_shared.py``
   * - E2
     - The bridge's clamps are Schottky diodes, outside the specification's
       device list.
     - high
     - Gone. Each switch gate has three states: driven on in its own
       phase, held hard off in the other, and parked in the dead time on a
       level just below threshold from a diode-connected replica of the
       switch. The switch that the load current pulls past its rail then
       conducts in reverse through its channel. The first attempt held the
       switch voltage at 1.32 to 1.52 V (8 mW) and 1.33 to 1.57 V (0.95)
       over the corners in the power and fullscale runs of 2026-12-23 (extracted integrator, other blocks from their schematics), with efficiency
       88.7 to 89.5 %. ``tests/test_devices.py`` fails on any device
       outside the specification's list, and its planted case in
       tests/cases/ must fail.
     - power and fullscale at every corner; ``tests/test_devices.py``
   * - E3
     - The integrator bench found a false operating point at the ss_bcs_cold
       crossing, and its guard read only OTA1's outputs.
     - medium
     - The bench servo's integral has a DC gain of 2400 instead of 2.4e6,
       and the operating point holds at the four corners and the three
       crossings. The guard also reads the virtual grounds, the servo and the
       supply current. ``make crossings`` on the present design met every
       row at the three crossings but one_pulse_per_period at ff_wcs_cold,
       which read 2: trapezoidal steps rang on the comparator's blanking
       latch (design notes). The fullscale bench now runs gear, reads 1 there,
       and ``signoff/crossing.toml`` keeps that case in CI (SIGNOFF PASS in
       the run of 23:15, switch_voltage_fullscale 1.575 V). ``make
       crossings`` again on the present design (2026-12-23 23:58 to 00:21,
       commit e78fe9b, doc/crossings.rst) met every row at the three
       crossings, vg_bridge_charge at most 2.43 fC (ff_low_hot) and
       switch_voltage_fullscale at most 1.575 V.
     - integrator bench at every corner; ``signoff/crossing.toml``; make
       crossings
   * - E4
     - The VDDP decoupling is 1.17 nF of MIM, most of the macro's area.
     - medium
     - Sized again without the clamps: 400 pF of PMOS gate capacitance
       across VDDP and 400 pF through 2.2 ohm of rppd, 0.065 mm2 of gate
       against 0.78 mm2 of MIM. PMOS because its gate current is a fifth
       of an NMOS gate's (the kit's model includes gate tunnelling), about
       5 uA at tt, which the idle bench counts. Every rail stays within
       5.7 % of its pin in power and fullscale. The area by block is in
       doc/area.rst (``make area``).
     - power and fullscale rail excursions; idle
   * - E5
     - gain_error is read 10 us after a full-scale density step, while the
       loop still settles, and against the nominal density.
     - medium
     - Each gain window takes off the charge left on C1 with the Rfb C1 of
       the corner being run, read by the model's passives deck, and is
       judged against the stream's own mean over it. Its ends sit on one
       stream level and clear of the bridge edges, because the stream
       reaches the integrator about 5 ns after the bit edge. Later windows
       of the same run move gain_error by at most 0.023 % (0.48 to 0.57 %
       against 0.39 to 1.80 % before). The agreement bench's transistor
       windows follow the same rule. dc_overshoot still reads the plain
       per-period averages.
     - dc bench at every corner, its gain_settling_pct figure;
       doc/ci_time.rst (DC windows); ``tests/test_fullloop.py``

A whole-macro run with DIN from a logic domain of its own gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 35 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With DIN from its own 1.2 V domain and VDDA at 1.1 V, the trimmed
       offset misses its limit.
     - medium
     - The datasheet requires every logic input to swing from VSSA to VDDA.
     - ``make split-rail`` shows the shift

A latch-up reading of the drawn integrator gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 35 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - N+ of the widest NMOS lay 28 to 30 um from a substrate tie, past the
       20 um of LU.b, in six places; the DRC that signoff runs passed it.
     - medium
     - A p+ strip on VSSA under each NMOS wider than twice the tie spacing,
       and a tie at the end of an NMOS row that runs on 12 um past its last.
     - Measured on the GDS once, on 2026-12-25; no CI check holds it

A reading of the trim residual against the sense outputs gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 35 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The engine's own search left more output offset than the datasheet's
       residual: SENSP and SENSM null above zero output.
     - low
     - Residual stated from that null; the term named.
     - No bench finds that null

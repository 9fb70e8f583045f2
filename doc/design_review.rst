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
     - trim bench (row offset_trimmed); ``tests/test_search.py`` with offsets
       on both sides of a code boundary. The engine's own bench is pending
       with the engine.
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
     - pending with the model (``model_assist_charge`` in signoff/pending);
       on transistors the integrator bench already prints the assistance
       error

The review of the first whole-loop landing read the landed netlists, benches
and CI record. Its findings D1 to D9 are being taken in order, and the rows
below are the ones done so far.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D3
     - bias_startup read 0 us because it was counted from the end of a
       100 us ramp that the master current follows, so a start-up that took
       50 us would have passed.
     - medium
     - The startup bench also runs a 1 us ramp and prints settle_us as the
       slower of the two, with each ramp's figure beside it.
     - startup bench at every corner; the planted start-up fault

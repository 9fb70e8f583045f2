Design notes
============

Each entry is a design failure met while building the first cut, with its cause
and the fix now in the netlist or bench. Figures are from schematic runs at tt
unless another corner is named.

First integrator
----------------

OTA1 had no bias
   The bias diode sat on an internal node instead of the IB port, so the OTA
   carried no current. It was moved to the port.

NMOS mirrors off by 5 to 18%
   sg13_lv_nmos has a gm/gds of only 35 to 70, even at L = 10 um, so NMOS copies
   at different drain voltages disagree. The replica amplifier of the input
   assistant had 13 mV of systematic offset (+3%), and the assistant sinks were
   8% high. The replica amplifier is now an NMOS pair with a PMOS diode load at
   the level of its output, the assistants steer PMOS sources only and fixed
   NMOS sinks remove just the mean, and the output CMFB acts through a replica
   current with L = 10 um bias devices. The output common mode moved from 33 mV
   to 6 mV below VDD/2.

Miller current not assisted
   The first stage of a Miller OTA still has to slew Cc, so the virtual grounds
   moved by 26 mV pp at each edge. An assistant share of Cc/C1 now feeds the Cc
   plates. Cc is 6.25 pF (5/16 of C1) so the shares come out in whole units.

Cc share delayed by Rz
   Fed at the output, the Cc share lagged by Rz Cc (49 ns) and left 15 mV steps
   on the virtual grounds. Fed at the Cc/Rz junction, the ripple is 5.9 mV pp.

Rail guard confirmed
   Removing the Miller-node mean sinks, tried against their noise, railed OTA1.
   The bench's rail guard withheld the figures as intended, and the change was
   reverted.

Carrier integrator and comparator
---------------------------------

Single-stage OTA2 had 26 dB
   With gm/gds of 20 to 36 a single stage cannot hold the carrier, so ota2 is a
   folded cascode with 57 to 59 dB (52.6 dB at slow_hot).

Output swing cut at slow_cold
   The stacked cascode bias left the NMOS sinks at 0.34 V, so the output could
   not go below 0.44 V. A wider bias diode and narrower cascodes bring the sinks
   to 0.14 to 0.2 V.

Output common mode 25 to 36 mV low
   The PMOS sources at 0.2 V of Vsd deliver less than their ratio to the CMFB
   diode. A larger ratio brings it within 15 mV.

OTA2 common-mode margin 53 degrees
   The PMOS source gates (36/2 um) put 1.3 pF on the CMFB diode node. Sources at
   L = 1 um move that pole up, giving 67 to 83 degrees.

Comparator delay 10.6 ns
   The cross-coupled loads switched fully off and recovered slowly, and the later
   stages had large input pairs. Keep-alive sinks of I0/2, small later stages, a
   third gain stage and an NMOS-heavy first inverter give 5.1 ns on both edges.

Comparator outputs overlapped
   The non-overlap gates were A = NOR(decm, bdel) with bdel an RC-delayed copy
   of B, so a B pulse shorter than the RC never blocked A, and in the whole
   macro A rose 0.1 ns before B fell. Each gate is now a 3-input NOR with the
   other output itself as the third input, so it blocks at once and releases
   only after the delay.

Comparator chattered at every bridge edge
   At 90% of full scale each decision gave up to three transition pairs. When
   the bridge switches, the first integrator's output difference steps by about
   16 mV, which reaches OTA2's output through Cz before OTA2 corrects it, and
   CARP - CARM crossed back for about 6 ns. A blanking latch now holds each
   decision for a fixed time (an rppd-MIM delay, now 50 ns) before the raw
   decision may change it again. Hysteresis large enough for the kick would have cost about
   6 ns of delay and put slow_cold over 10 ns.

First blanking latch stopped the simulation
   A transparent latch with a keeper closed before the keeper's input had
   flipped, so the keeper fought the slow raw decision and ngspice stopped with
   a timestep too small at the decision instant. Set and reset gates into a NOR
   latch removed the fight.

Carrier amplitude 8% small
   The ota2 virtual grounds carry an 18 mV square wave, because finite gm has to
   supply the 2.5 uA steps of Rtri. The carrier is 0.369 V pp differential at tt
   against 0.4 V. Only ratios set the loop, so this is left as it is.

Bias and bridge
---------------

Bridge rail rang from 0.65 to 1.85 V
   With 1 nH pins and no decap, the load current that reverses in VDDP and VSSP
   at every dead time rang the rail. 97 pF of MIM decap between VDDP and VSSP
   brought it to 1.03 to 1.36 V at tt (1.12 to 1.50 V at fast_cold, still open).

Master bias margin 43 degrees
   The first cut crossed at 2.5 MHz (40 degrees at fast_cold). An I0/4 tail,
   long-L loads and second stage, and Cc = 5.6 pF give 61 to 75 degrees.

Master bias offset from degeneration
   A 100 k degeneration of the second stage cut the loop gain to 30 dB and left
   8 mV at the tap (2.7% of current), because the load mirror's drains sat
   0.19 V apart. A density-matched second stage replaced it.

Whole macro
-----------

Operating point railed
   The closed loop has no DC solution of its own. The operating point latched
   with the bridge at -1.15 V, OTA1 railed and the carrier at -1.17 V, and the
   loop took 25 us to recover. Whole-macro decks at a steady density now start
   from ``benches/settled_start.inc``, which holds the integrators at their
   centres, the carrier at the offset the density needs and the bridge at its
   average, so the inductors and the load also start at their steady values.
   The carrier clock starts a quarter period late so the triangle starts at its
   centre.

Full loop simulated at 7 us a CPU minute
   Each stream edge cost about 115 steps and each bridge edge about 640,
   because the 1 nH pins rang against the on-chip capacitance at several
   hundred MHz with only 0.1 ohm of damping. In a test deck, decaps damped by
   a few ohms (ideal elements) halved the steps, and trtol = 50 halved them
   again while moving 13-period averages by 0.13 mV against trtol = 25.
   reltol = 1e-3 stopped on a timestep too small, so it stays at 1e-4. The
   damped decaps built from rppd did not last (next entry).

Runs stopped at comparator decisions
   With the rppd-damped decaps, whole-macro runs stopped on a timestep too
   small, reported at the VDDA pin, once in 5 to 120 us, always as the
   comparator's third stage crossed its trip point. An ideal damping resistor,
   a 50 ohm damper across each pin inductor, trapezoidal integration, a lower
   truncation-error factor, a larger Newton iteration limit, a lower gmin, a
   1 Gohm node shunt and a 0.5 ns step limit did not cure it. One picofarad of
   pad at each pin's outer node did for a while, but it made an 8 GHz ring of
   0.63 V on VSSA that the fullscale bench read as an extra comparator edge.
   Without the pin inductors, and without the damped decaps that they called
   for, runs at 31 and 62 us finished first time at about 30 us a CPU minute
   (faster build). The whole-macro benches therefore feed each pin through
   0.1 ohm only, the VDDA and VREF decaps were dropped and the bridge decap is
   undamped again. Stops still came about once in 50 to 200 us at a 1 ns step
   limit and once in 10 to 45 us at 5 ns, with every integration method,
   solver, truncation-error factor, node shunt and wire load that was tried.
   The fullscale bench reads the comparator outputs against VSSA.

Cause of the stops
   We compiled a one-terminal probe with OpenVAF that prints any node voltage
   beyond 3 V at each model evaluation and put one on every node. As a
   decision starts, the first Newton iteration of a long step (5 to 20 ns,
   chosen while the comparator input was still quiet) linearises the
   comparator's gates, the bridge drivers and the bridge at once, and the
   solution throws their nodes to tens of volts, sometimes far further. The
   PSP model of this build has no voltage limiting, and it returns NaN beyond
   about 1e6 V (a PMOS drain at 1e6 V in an operating point gives NaN).
   ngspice then cuts the step but starts the next Newton attempt from the last
   iterate, as its transient loop in the public source does, so every smaller
   step fails too and the run stops on a timestep too small, reported at the
   first node of the list (VDDA). With the bridge replaced by ideal switches,
   or with diode clamps on every node inside the cells, runs still stopped at
   the same decisions, so the clamps and the bridge are not the cure.

   Runs are repeatable, and a run repeated with a breakpoint 50 ps after the
   stop follows the same steps up to it and then takes a short step into the
   decision. Three of three repeats passed the decision that had stopped them,
   but a repeat from the start costs the whole run again, and at a 5 ns step
   limit the stops came every 10 to 40 us. The benches therefore load ngspice
   as a library (``dabtrim/session.py``) and run each transient in 2 us
   segments. At each segment boundary the process forks, the child runs on,
   and the parent keeps the paused simulation; a child that stops is replaced
   by another one from the boundary, with a breakpoint just after each stop.
   A stop then costs at most 2 us of simulation. A sensor source that forces
   short steps near the comparator's trip point through the truncation-error
   control, and lower truncation-error factors, only moved the stops. Even a
   sensor that slowed the runs to the rate of a 1 ns step limit still stopped
   every 12 to 25 us. All whole-macro decks use a 5 ns step limit.

Decision flipped back 25 ns after the bridge edge
   Without the pin inductors, a decision at 90% of full scale flipped back
   20 ns after the output rose, once every few periods, just as the first
   25 ns hold expired. The hold is now 50 ns (47 ns at tt), which still allows
   a duty of 97%.

Phase margin of an integrator's amplifier
   In an integrator the amplifier's loop gain rises at 20 dB a decade through
   the feedback capacitor, crosses unity upwards near 45 Hz for OTA1, and the
   bench servo adds a crossing below 0.1 Hz. Taking the first crossing gave the
   servo's 90 degrees. The phase margin is now the least over every crossing
   above 1 Hz.

Feedback assistant one dead time late
   The feedback assistant was steered by a latch that the high-side gate
   senses set and reset. At idle the inductor current moves each output at the
   start of the dead time, so the latch switched 5 to 6 ns after the output
   (whole loop at tt) and every bridge edge left an error charge on the
   virtual grounds. The integrator bench, with its bridge stand-in timed the
   same way, read 4.3 fC per bridge edge at tt against 0.15 fC per stream
   edge. The assistant now reads OUTP and OUTM at the far ends of Rfb, each
   through an NMOS pass device with its gate on VDDA, a keeper and a sense
   inverter skewed low. The steering now follows the outputs by 0.2 to 0.4 ns,
   and the bridge-edge charge reads 1.5 fC at tt and 0.7 to 2.3 fC over the
   corners (``signoff sim signoff/dabtrim.toml integrator``, schematic). The
   row vg_bridge_charge holds it under 3 fC. The rest of the charge is not
   timing: at the 0.8 fC per ns that the old lag gave, 0.4 ns would
   account for about 0.3 fC.

Amplitude peaking at 12.5 kHz
   To shorten the tone runs we tried a 12.5 kHz tone, whose period holds 50
   carrier periods. At tt it read an amplitude error of +4.6% (0.4706 V
   against 0.45 V), which misses function_tt (3%); the 5 kHz tone had read
   0.23% with the earlier assistant, and 6.25 kHz reads 0.77% (schematic).
   The per-period bridge averages follow the tone with a steady gain above one
   and a lag, not a start-up tail, so the loop's signal transfer peaks in the
   upper audio band. The tone bench now runs 6.25 kHz (100 carrier periods).
   The response above 10 kHz is not part of any row yet; the model's
   frequency sweeps will record it.

Offset rising with the supply in the trim bench
   The trim bench read every sample 2 to 3 mV higher at 1.32 V than at
   1.1 V. Each hold measured 1.1 V from the settled start 6 us in, and
   1.32 V 5 us after a supply step in the same transient. Sliding windows
   over a 60 us run at tt show that the bridge average still falls by about
   1.5 mV over the first 10 us after the settled start, and that a loop
   started straight at 1.1 V from the settled start (whose levels are those
   of 1.2 V) took about 40 us to recover. The split-rail run at code 32 and
   0 C (``make split-rail``, schematic) reads +0.25 mV with both rails at
   1.1 V and +0.46 mV with both at 1.32 V, with the bridge average following
   the DAC nodes' average difference. Windows from an operating point now
   start 12 us in, and each hold ramps from 1.2 V to its supply in a
   transient of its own. Sample 1 then held within 0.5 mV at every
   condition on the schematic, and the eight samples within 1.94 mV on the
   extracted integrator in the CI run of 2026-12-22 at 15:31.

DAC nodes follow DIN's level against VDDA
   With the rails split, the DAC nodes' average difference moved by -3.8 mV
   with VDDA 0.22 V above DIN's high level and by +2.8 mV with VDDA 0.22 V
   below it, and the bridge followed. We have not traced it inside the DAC.
   The likely path is the first inverters of the two stream phases running
   partly on, with the transmission-gate phase passing that slower edge on
   while the two-inverter phase restores it. The datasheet's levels for the
   logic inputs follow from this run.

Bridge layout
   The bridge is not drawn yet. Its low-side NMOS switches go in a p+ ring
   on VSSP and its high-side PMOS in an n-well ring on VDDP, with the
   dead-time level replicas and the MOS bank inside the rings. Its rings stay at least 300 um from the
   integrator's, the length of the feedback taps that the wire loads assume. VSSP and VSSA meet only at the pins, so
   the dead-time substrate current returns through VSSP and not under the
   front end.

Trim windows and the charge on C1
   The 13-period trim windows scattered by about 0.4 mV from window to window
   at any tolerance, needed 12 us of settling from an operating point, and the
   trimmed offsets read 0.4 mV below the offsets that each sample's fit
   predicted. All three came from the charge that a window leaves on C1: the
   bridge average over a window equals Rfb times the mean input current plus
   Rfb C1 times the change of the differential C1 voltage over the window
   length. The bench now takes that term off each window (Rfb C1 = 4.0 us).
   Sliding windows of one run then agree within 0.03 mV (standard deviation)
   from 2 us on, windows start 5 us after the operating point, every window
   runs in a forked process of its own, and a trimmed window reads within
   0.03 mV of its prediction (doc/ci_time.rst).

Simulator tolerance of the trim windows
   With the scatter gone, the corrected window at tt read +0.85 mV at the
   whole-macro benches' setting (reltol 1e-4, 5 ns step limit, trtol 50)
   against +0.45 mV at reltol 1e-6. A 2 ns step limit did not help (+0.81 mV)
   and a 1 ns one did (+0.39 mV), as did trtol 20 or 7 (+0.50, +0.48 mV), each
   for about 1.5 times the run time, so the error comes from fast events of
   a few nanoseconds that the loose truncation-error control steps over. The
   trim bench runs at a 1 ns step. On the design before the shields and the
   sense delay, the holds of one mismatch sample at 1.1 V parted from reltol
   1e-5 by 0.30 and 0.47 mV. On the present design every window of that
   sample agrees with 1e-5 within 0.16 mV, at 13 periods and at 5.

Short trim windows
   With the C1 term taken off, a window reads the mean input current, so the
   idle stream's partial cycle at each end stays in it. One carrier period
   holds 16.384 stream periods, so an 8-period window could read up to
   0.49 mV off and a 5-period one 0.85 mV, depending on where it starts. A
   single window centred on a stream edge is not enough, because the input
   current lags the DIN pin by 3 to 4 ns through the DAC and Rin, and that
   lag moves with supply and temperature. Each window is therefore read
   twice, half a stream period apart, and the two readings averaged: the
   partial cycles of the pair are high for as long as they are low, at any
   lag. The correction also reads the voltage on C1 at the window's ends, so
   an end within 50 ns of a bridge edge, while the virtual grounds still
   step, read up to 0.6 mV off. The windows therefore end a tenth of a
   carrier period after the bridge's edges. With both in place, 5-period
   windows from 3.4 us read within 0.06 mV of the 13-period windows from
   5 us on one sample, and a window costs 11.6 us of simulation instead of
   26 us (doc/ci_time.rst).

Virtual-ground error charge on the drawn integrator
   On the extracted integrator the bridge-edge charge reads 4.48 fC at tt
   (1.48 fC on the schematic) and the stream-edge charge 2.07 fC, so
   vg_bridge_charge misses. Deleting capacitors from copies of the extracted
   netlist and rerunning the integrator bench by hand at tt showed two
   causes. Couplings between the assistants' switched source nodes and the
   gates and replica nodes of the PMOS source array (20 to 75 fF each, and 40
   to 220 fF between the halves of each pair) added several fC; a layout
   with a grounded shield beside every track and trunk cut them to about
   1 fF and the charge to 3.50 fC at tt (3.0 to 4.3 fC over the corners).
   The rest came from Rin and Rfb, which are drawn as eight straight bars:
   the extraction lumps each bar's capacitance at its ends, so the chain acts
   as a distributed RC with a real delay (about 3.6 ns Elmore), while the
   schematic's single bent rppd showed none. The schematic now draws Rin,
   Rfb and the replica of Rin as the same eight bars, and with them the
   schematic read 3.72 fC at tt: the feedback assistant switched about 8 ns
   ahead of the Rfb current.

Delay of the feedback assistant's sense
   An RC on the assistant's switch gates brought the schematic to 0.13 to
   0.33 fC but left 2.66 fC on the extracted integrator. Slow gate edges
   cross at mid-supply and lift the switches' common source (170 fF of
   shielded wiring) by about 0.3 V at each crossing, which moves about 50 fC
   from one output to the other. The RC (21 kohm of rppd and 200 fF of MIM)
   therefore sits ahead of the skewed sense inverters, so the new switch
   still turns on before the old one turns off, in a row of its own above
   the switches to keep its wiring short. At ss, 1.1 V and 0 C the pass
   device raises the sense node slowly and adds several ns of its own: 30
   kohm, the best value at tt, gave 3.18 fC there, so 21 kohm balances the
   corners at 0.57 to 1.29 fC on the extracted integrator. The delay costs
   one row (about 4 % of the area) and about 0.7 uA at tt.

False operating point of the common-mode stability bench
   Once Rin and Rfb became chains of eight bars in the schematic, the ota1_cm
   bench's operating point at tt and one more corner put the virtual grounds
   at -23 kV and +815 V, and ota1_cm_stability gave no value in the CI run of
   2026-12-22 at 21:27. The bench now starts from a nodeset at the
   virtual-ground level, as the noise benches do, and reads 64.2 to 76.1
   degrees over the corners.

False operating point of the differential stability bench
   At the ss_bcs_cold crossing the ota1_loop bench found an operating point
   with the virtual grounds at tens of kilovolts, so ota1_stability gave no
   figure there. The nodeset that mended ota1_cm, on the virtual grounds and
   the outputs, left it there and gave false solutions at three of the four
   locked corners too. With the bench servo's integrator node held at zero as well, the
   operating point holds at the four corners and the three crossings (84.6
   to 92.5 degrees).

Fingers of the extracted integrator
   Magic extracts each gate finger as a transistor of its own, so the drawn
   integrator had 222 transistors where the schematic has 82, and every
   whole-macro run paid for them. The netlist that those runs simulate is
   now Magic's extraction with the fingers merged back (dabtrim.merge): w
   summed, ng counted, and junction areas and perimeters summed on the nets
   they sit on, with every capacitor kept. The kit's model divides the outer
   fringe capacitance by ng, so a merged device carries one finger's fringe
   where Magic's separate fingers carried one each, about 98 fF less over the
   integrator, as the kit models a drawn multi-finger device. The dc bench at
   tt ran 1.45 times as fast, gain_error moved from 1.233 % to 1.275 % and the
   overshoot from 10.97 % to 10.75 %, and vg_bridge_charge read 0.96 fC
   against 1.01 fC.

No operating point in the integrator bench
   On the merged integrator the integrator bench found no operating point at
   slow_cold in the clean-clone CI run of 2026-12-23 at 07:04: Newton's
   steps, gmin stepping and source stepping all ran into nan, so
   vg_bridge_charge gave no figure there. The same bench had failed at the
   ss_bcs_cold crossing before, and a nodeset near the operating point moved
   the failure to ff_low_hot. The bench servo's integral had a DC gain of
   2.4e6 (1 Tohm across 1 F), which made the operating point's loop far
   stiffer than it needs to be. With 1 Gohm the DC gain is 2400, which still
   holds OTA1's outputs within microvolts of each other, and the pole stays
   far below anything that a 9 us run sees. The operating point then holds
   at the four corners and the three crossings, and the figures at tt did not
   move (0.957 against 0.958 fC). The bench's guard now also fails it when the
   virtual grounds leave the rails' inner 0.1 V, the servo output passes
   0.1 V or the supply current leaves 10 to 1000 uA, so a false operating
   point gives no figure.

NMOS far from substrate ties in the drawn integrator
   The layout script put substrate ties only between the devices of an
   NMOS row, so the L = 10 um devices 42 and 73 um wide kept N+ 28 to 30 um
   from the nearest tie, past the 20 um of the kit's latch-up rule
   LU.b, in six places; the DRC that signoff runs did not report them. An
   NMOS wider than twice the 12 um tie spacing now carries a p+ strip on
   VSSA under its gate strap, and a row of substrate ties that runs on 12 um
   past its last tie ends in one.
   Measured on the GDS by widening the ties in the rule's own 0.5 um steps,
   every N+ now lies within 12 um of a tie. The integrator grew from
   323.5 x 750.4 um to 325.5 x 756.9 um, and vg_bridge_charge on the
   extracted integrator at tt read 0.945 fC (make bench BENCH=integrator
   CORNER=tt, 2026-12-25) against 0.96 fC in the CI run of 2026-12-23 at
   23:15.


Model and trim engine
---------------------

No settled start at density 0.75 at slow_cold
   The agreement bench first started each density from the settled start.
   At slow_cold the operating point at density 0.75 failed (gmin stepping
   and source stepping both gave up), ngspice took its last iterate, and
   the bridge sat latched at +1.04 V with C1 charging through the whole
   run. The same start at 0.25 holds at every corner, as in the dc bench.
   The agreement bench now runs one transient like the dc bench, 0.25 from
   the settled start and 0.75 from 12.8 us, and reads the 0.75 window 8 us
   after the step, with the charge left on C1 taken off. Both windows also
   fail the bench when the bridge stops switching in them.

Engine count in steps of four
   The stream clock and the carrier are locked at exactly 32.768 clock
   cycles a carrier period, so the pattern in which the engine samples
   SENSP and SENSM repeats every 4096 cycles. The 8192-cycle count then
   moves in steps of 4, or 8 at the worst carrier phase, and can sit up to
   4 counts (0.59 mV at 1.2 V) from the ideal count, against the 0.3 mV
   that the trim budget first allowed it. The budget becomes half an LSB
   (0.65 mV), the count (0.59 mV) and the drift over supply and
   temperature (0.6 mV), 1.84 mV against 2 mV. The engine's testbench runs
   at a carrier phase where the steps are 4 counts and accepts a count
   within 2 of the ideal one. Counting on both clock edges would halve the
   step, but it is not what the engine is specified to do. The budget
   leaves out one term: the engine finds the null of SENSP against SENSM,
   and on transistors that null sits above zero output (datasheet, Trim
   procedure).

Model step against the comparator delay
   The model's testbench stops when its step is longer than the comparator
   and bridge delays together, since the bridge edge must land in a later
   step than the crossing that caused it. At tt the extracted delays sum to
   5.7 ns, under the 6.1 ns step of 8 steps a bit, so model_thd stopped
   there. The model now takes 16 steps a bit (3.05 ns). On the hand-written
   parameters 8 and 16 steps gave THD within 0.01 dB.


Bridge without output clamps
----------------------------

Off switch saw 1.83 to 1.89 V without the clamps
   With the schottky_nbl1 clamps removed, the bridge bench at fast_cold read a
   peak drain-source voltage of 1.834 V at 8 mW and 1.886 V at 25 mA (90% of
   full scale, 3 ns dead time), against 1.661 V and 1.699 V with the clamps.
   The worst switch is the OUTP high side while the OUTP low side's body diode
   carries the load current below VSSP, and the OUTM low side in the mirror
   case. A device sweep of the 900 um low-side switch at fast_cold shows why a
   static gate level cannot fix it cheaply. With its gate at 0.2 V the switch
   carries 25 mA in reverse at about 0.33 V but leaks 28 uA at 1.32 V.
   Raising it to 0.3 V takes 80 mV off the drop and multiplies the leakage by
   18. We therefore keep the gates near threshold only in the dead time
   (attempt 1 below), which needed no second attempt.

Attempt 1, dead-time gate levels (met)
   Each switch gate now has three states: driven on in its own phase, held
   hard off in the other phase, and parked on a level just below threshold in
   the dead time. The level comes from a diode-connected replica of the switch
   at about 0.5 uA/um (10 um NMOS and 20 um PMOS, each fed through 172 kohm of
   rppd), decoupled by 60 pF of MOS capacitance. A NOR of A and B marks the
   dead time, and its transmission gates let go one stage before the hold-off
   devices, which come from the other phase's high-side chain one stage ahead
   of the other phase's switch. A switch that the load current pulls past its
   rail then conducts in reverse through its own channel. Bridge bench,
   2026-12-23 15:28 UTC, schematic: the switch peak reads 1.521 / 1.587 V at
   fast_cold (8 mW / 25 mA), 1.448 / 1.495 V at tt, 1.346 / 1.380 V at
   slow_hot and 1.326 / 1.381 V at slow_cold. The levels sit 0.33 to 0.49 V
   from their rails. The bridge's own efficiency falls from 91.15% to 89.79%
   at fast_cold, because both gates of a side sit near threshold for the dead
   time.

Sense buffers misread the parked gate
   The sense buffers read the high-side gates, and a gate parked on its level
   (0.6 V at slow_cold) sits near the sense inverter's threshold. SENSP fell
   7.6 ns late at slow_hot and both sense outputs were high together at
   slow_cold. The buffers now read the drive that turns the high-side gate on
   (the fourth stage of the chain) through one more minimum inverter. Sense
   delays are 0.31 ns at fast_cold, 0.44 ns at tt and 0.64 ns at slow_hot,
   30 to 50 ps earlier than before.

High-side gates crept onto their level at slow corners
   A PMOS pass device alone pulls the high-side gate up from VSSP with only
   the level (0.63 V at slow_cold) as its drive, so the gate took 4.8 ns to
   leave the on state at slow_cold and the idle current rose by 50 uA. Each
   level now connects through a transmission gate, and the slowest gate
   leaves its on state in 0.75 ns at slow_cold.

Whole macro without the clamps
   Power, fullscale and idle were run on the dead-time levels with the MIM
   VDDP bank still in place (2026-12-23, extracted integrator, other blocks
   schematic).

   .. list-table::
      :header-rows: 1

      * - Corner
        - switch_voltage (V)
        - switch_voltage_fullscale (V)
        - efficiency (%)
        - one_pulse_per_period
        - VDDP excursion, power / fullscale (%)
      * - tt
        - 1.444
        - 1.485
        - 89.35
        - 1
        - 3.25 / 3.62
      * - slow_cold
        - 1.332
        - 1.332
        - 89.59
        - 1
        - 2.98 / 4.25
      * - slow_hot
        - 1.364
        - 1.372
        - 88.65
        - 1
        - 2.83 / 4.18
      * - fast_cold
        - 1.517
        - 1.568
        - 89.34
        - 1
        - 2.93 / 3.27

   Power ran from 15:30 to 15:36 UTC and fullscale from 15:37 to 15:42 UTC.
   The idle bench at tt (15:51 UTC) read 312.7 uA.

VDDP bank
---------

MIM bank sized for the clamps
   The VDDP bank was 12 plain and 12 damped MIM units of 180 x 180 um
   (1.17 nF, 0.78 mm2), partly to feed the clamps' 10 pF a side. Without the
   clamps the bank is 400 pF of PMOS gate capacitance across the rail and
   400 pF more through 2.2 ohm of rppd, which matches the 1 nH pins against
   the plain half. PMOS in inversion gives 12.3 fF/um2 against 1.5 fF/um2 for
   MIM. On the bridge bench (2026-12-23 15:42 to 15:46 UTC) 300 + 300 pF let
   the rail dip 8.3% at slow_cold and 25 mA and 200 + 200 pF dipped 7.1% at
   fast_cold, where 400 + 400 pF gave 7.0% and 4.8%, about what the MIM bank
   gave (7.4% and 4.3%).

   The kit's PSP model includes gate tunnelling (swigate = 1 in the sg13_lv
   parameters). A PMOS with a 2 um gate and 1.2 V across it draws 79 pA/um2 at
   tt and 27 C and 95 pA/um2 at 70 C, about a fifth of an NMOS gate (398
   pA/um2 at tt), which is why the bank is PMOS. Over the bank's 65040 um2 of
   gate that is 5.2 uA at tt and 6.2 uA at 70 C (9.0 uA at 1.32 V and 70 C,
   18.2 uA at fast_cold, 1.4 uA at slow_hot).

   In the whole macro the VDDP excursion grew from 2.8 to 4.3% with the MIM
   bank to 3.8 to 5.7% with the MOS bank, and VREF's from 0.3 to 0.5% to 1.9
   to 2.6%, all inside 10%. The MIM bank's bottom-plate loads (2 x 58 pF to
   VSSA) are gone with it. The MOS bank's n-well was counted as 9 pF to VSSP (next note).
   The idle current at tt rose from 312.7 to 318.3 uA, about the bank's gate
   current.

Analog rails floating on their pins
   The MOS bank's n-well was first counted as 9 pF to VSSP. With the MIM
   bank's bottom plates gone, nothing then tied the analog rails (VDDA, VSSA,
   VREF) to the bridge's but a few femtofarads of wiring, so the analog part
   of the macro hung on its three 1 nH pins and rang at GHz on every stream
   edge. VREF's excursion rose from 0.5 to 2.4 % (tt), and the power bench
   took twice the steps: 8188 timepoints for its first 3 us against 4541 on
   the bridge with clamps (2026-12-23, 20:54, eight simulations at once), with
   about a hundred steps under 100 ps at each stream edge instead of forty.
   The macro's substrate is VSSA, as for the VDDA and VREF banks' bottom
   plates, so the well's 9 pF now goes to VSSA. The same deck then ran 1560
   timepoints a microsecond against 2730. The power bench at tt read
   efficiency 89.36 % against 89.23 %, switch_voltage 1.443 V against
   1.446 V, and excursions of 3.6 / 0.23 / 0.52 % (VDDP / VDDA / VREF)
   against 4.5 / 0.66 / 2.35 %. The fullscale bench at tt took 334
   CPU-seconds against 583, side by side from 21:02 among nine benches.

Whole macro on the final bridge
   Final netlist (dead-time levels, MOS bank, wire loads on the new nets),
   2026-12-23, extracted integrator, other blocks schematic. Power ran from
   16:23 to 16:36 UTC, fullscale from 16:42 to 16:57 UTC and idle at tt
   ended at 16:47 UTC (318.3 uA).

   .. list-table::
      :header-rows: 1

      * - Corner
        - switch_voltage (V)
        - switch_voltage_fullscale (V)
        - efficiency (%)
        - one_pulse_per_period
        - VDDP / VDDA / VREF excursion, worst of power and fullscale (%)
      * - tt
        - 1.446
        - 1.486
        - 89.23
        - 1
        - 4.54 / 0.72 / 2.57
      * - slow_cold
        - 1.321
        - 1.333
        - 89.48
        - 1
        - 5.70 / 0.73 / 2.38
      * - slow_hot
        - 1.346
        - 1.372
        - 88.74
        - 1
        - 5.65 / 0.70 / 2.28
      * - fast_cold
        - 1.517
        - 1.567
        - 88.98
        - 1
        - 4.95 / 0.76 / 2.45


DC windows
----------

DC gain read on the step's settling tail
   The dc bench read gain_error from plain 13-period averages 10 us after the
   settled start and 10 us after the step from density 0.25 to 0.75, against
   the nominal densities. Both windows still carried the charge that the loop
   was moving onto C1, and the stream's own mean in a 13-period window is a few
   tenths of a percent off its density. On the same 62 us transients (merged
   extraction of the integrator, runs of 2026-12-23 from 15:18) the old reading
   gave 1.275, 1.726, 1.800 and 0.391 % at tt, slow_cold, slow_hot and
   fast_cold. Each window now takes off Rfb C1 times the change of the C1
   voltage over the window, with Rfb and C1 read by the model's passives deck
   at the corner being run (4.01, 4.83, 4.89 and 3.24 us), and is judged
   against the stream's own mean over the same span. The figure reads 0.529,
   0.479, 0.567 and 0.510 %. Corrected windows read the same from about 1 us
   after the settled start or the step on, so no longer settling was needed.

Window ends that meet the stream's path delay
   With the C1 charge taken off, 13-period windows one carrier period apart
   still scattered by 0.31 to 0.44 mV (standard deviation) about a flat mean,
   and by up to 2.7 mV from end to end. The stream reaches the integrator
   about 5 ns after the bit edge that the stream mean counts (the scatter is
   least when the mean is taken 4 to 6 ns late at tt), so a window whose two
   ends fall on different bit levels reads up to 5 ns of the difference
   wrongly. Ends within 60 ns of a bridge edge add more, because the
   correction reads C1 while the virtual grounds step. A window now starts
   at the first bit middle from its planned start on whose two ends lie on
   the same stream level, each after a bit of that level too, and 60 ns or
   more from every bridge edge. Such windows scatter by 0.01 to 0.09 mV
   (0.04 to 0.28 mV end to end) at the four corners.

Agreement window on the window-end scatter
   The agreement bench's 5-period windows carry the same end error, five
   times larger in a window of a third of the length. On its own step
   transient run to 62 us at tt and slow_cold, its 0.75 window 8 us after the
   step read -1.65 and -0.98 mV against the stream, while windows with quiet
   ends from there on read -2.60 to -2.94 and -2.15 to -2.52 mV, and plain
   5-period windows read anywhere from -1.3 to -4.2 mV. There was no
   settling tail left 8 us after the step with the C1 correction. Both
   windows now take the first start with quiet ends within one carrier
   period of their planned start (2.6 us and 20.8 us), and the 0.75 window
   reads -2.87 and -2.42 mV. The transient runs 1.6 us longer (30.6 us).
   With these windows the agreement bench read error_pct_fs of 0.208, 0.107,
   0.202 and 0.228 % at tt, slow_cold, slow_hot and fast_cold (2026-12-23,
   15:39 to 16:29), against 0.087, 0.052, 0.060 and 0.101 % in the
   clean-clone CI run of 13:34. The model's own point carries no tail:
   its 130-period windows from period 26 on, over 546 periods at tt and
   slow_cold, came within 0.45 mV of one another with no trend.


Crossings
---------

Second pulse pair at the ff_wcs_cold crossing
   ``make crossings`` on the bridge with parked gates (2026-12-23, 17:37 to
   18:12 UTC) met every row at the three crossings except
   one_pulse_per_period at ff_wcs_cold, which read 2. In the twelfth period
   of the fullscale window the comparator's B output fell at 23.5925 us,
   55 ns after it rose, and rose again 1.1 ns later. The same crossing read 1
   on the bridge with Schottky clamps.

   Rerun with the comparator's inner nodes saved (2026-12-23, 21:18), the
   raw decision sat firmly on its new side (carrier 35 mV past threshold,
   decm at the rail). The latch's own hold passed mid-rail slowly at the end
   of its 50 ns RC delay, and as the reset input let go, decision and
   decisionb swapped for about 1 ns and then alternated between 1.31 and
   1.33 V from one step to the next: the ringing of trapezoidal integration
   on the latch's stiff nodes, which trtol 7 had cured before the bridge's
   gates were parked. A latch whose set input is held low and whose reset
   merely lets go keeps its state, and the same transient under gear gave
   one pulse pair in every period. The fullscale bench now runs gear at
   trtol 7. On the same netlist at tt it read switch_voltage_fullscale
   1.4836 V against 1.4853 V with trapezoidal steps, and VDDP 4.58 % against
   4.57 %; at ff_wcs_cold one pulse pair per period and 1.5748 V (runs of
   21:02 and 21:31, nine to eleven benches at once). Gear at trtol 50 took
   half the CPU time (226 against 448 s at tt, side by side at 22:00) and
   read within 0.2 mV at tt, but 5.5 mV lower at ff_wcs_cold, where the
   switches ring hardest; trtol 20 took 0.72 of the time (282 against 394 s
   side by side at 23:04) and read 2.7 mV lower there. The bench keeps
   trtol 7. The crossing is a CI configuration of its own,
   ``signoff/crossing.toml``, with the fullscale bench's two rows there.
   ``make crossings`` on this design (2026-12-23 23:58 to 00:21, commit
   e78fe9b) met every row at the three crossings.

Dead-time step read mid dead time
   The model's bridge deck read the outputs' step past their rails at the
   middle of a 5 ns dead time. With the switch gates parked near threshold,
   the outputs leave their rails later at the slow corners, and in the
   clean-clone CI run of 2026-12-23 at 18:21 OUTP still sat 0.8 V above VSSP
   there at slow_cold, so the parameter read -0.80 V and model_thd and
   agreement stopped on its guard. The deck now takes each output's peak past
   its rail from A falling until 3 ns after B rises.

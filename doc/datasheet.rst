dabtrim datasheet
=================

dabtrim is a closed-loop class-D speaker driver macro for IHP SG13G2. It turns
a 1-bit audio stream at 20.48 MHz into up to 11 mW in a bridge-tied 36 ohm
load, from a single 1.2 V rail (1.1 to 1.32 V) over 0 to 70 C. The bridge
outputs feed back through resistors to an assisted first integrator, so the
loop corrects supply ripple, dead time and switch resistance. A 6-bit R-2R
DAC at the first virtual grounds trims the output offset, and a small
SystemVerilog engine finds its code at test in 2.7 ms.

Every figure below says where it comes from: transistors (the whole macro in
ngspice, with the drawn first integrator extracted and the other blocks from
their schematics with wire loads), a schematic block bench, the real-number
model, or the engine's RTL and its routed layout.

Block diagram
-------------

::

               VREF 0.9 V                          TRIM[5:0]
                  |                                    |
      DIN --> input DAC --Rin--+               trim_dac (R-2R) --Rinj--+
         \                     v                                       v
          +-> input assist -> [ OTA1 + C1 ] --R2||Cz--> [ OTA2 + C2 ] --> comparator --> buffers --> H-bridge --> OUTP/OUTM
                               ^   integrator             ^  carrier_integrator  dead time   bridge          |
      OUTP/OUTM ----> fb assist+   (VG <- Rfb <-----------|--------------------------------------------------+
                                                   SQW 625 kHz --Rtri
      master_bias: OTA1, OTA2, comparator, assistants      load: 100 uH each side, 80 nF and 36 ohm across

The transfer, averaged over whole carrier periods, is
V(OUTP) - V(OUTM) = VREF (2d - 1) for a stream density d, so full scale is
0.9 V differential, 11 mW of sine power in 36 ohm.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog rail, 1.2 V nominal
   * - VDDP, VSSP
     - supply
     - bridge rail, the same rail on pins of its own
   * - VREF
     - input
     - 0.9 V DAC reference
   * - DIN
     - input
     - 1-bit stream at 20.48 MHz, NRZ, swinging from VSSA to VDDA; a density above 0.5 drives OUTP above OUTM. A high level away from VDDA moves the output offset, so the offset figures hold only with DIN on the macro's rail
   * - SQW
     - input
     - 625 kHz square wave, 50 % duty, swinging from VSSA to VDDA, locked to the stream clock (32.768 clock cycles a period)
   * - TRIM5 to TRIM0
     - input
     - trim code, swinging from VSSA to VDDA; 32 gives no correction, and a larger code moves OUTP - OUTM up by about 1.25 mV a code
   * - OUTP, OUTM
     - output
     - half-bridge outputs, to the LC filter and load
   * - SENSP, SENSM
     - output
     - copies of the drives that turn the OUTP and OUTM high-side switches on, from VSSA to VDDA, for the trim engine

Every logic input drives inverters on VDDA inside the macro, and a high
level below VDDA leaves their PMOS partly on. On DIN a high level away from
VDDA, on either side, moves the input DAC's average output, and the bridge
follows. In the split-rail run of 2026-12-22 (``make split-rail``, tt at
0 C, code 32, no mismatch, schematic) the DAC nodes' average difference
moved by +2.8 mV with VDDA 0.22 V below DIN's high level and by -3.8 mV with
VDDA 0.22 V above it. With DIN from a separate 1.2 V logic domain and VDDA
at 1.1 V, the offset after trim fails its limit of 2 mV.

The trim engine (``rtl/trim_engine.sv``) sits in the host's digital domain,
clocked by the stream clock. That domain must run from the macro's VDDA, or
the engine's din and trim outputs must be level-shifted to VDDA.

.. list-table::
   :header-rows: 1

   * - Engine port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 20.48 MHz stream clock, active-low reset
   * - start
     - input
     - starts a search
   * - host_din, host_trim[5:0]
     - input
     - the host's stream and code, passed to the macro while the engine is not busy
   * - sensp, sensm
     - input
     - SENSP and SENSM from the macro, synchronised inside
   * - din, trim[5:0]
     - output
     - to DIN and TRIM; the idle stream and the trial code while busy, the found code after a search
   * - busy, done
     - output
     - search running, search finished

Absolute maximum ratings
------------------------

The macro was simulated only inside its operating conditions, so these are
the limits that the design holds to rather than measured breakdowns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Note
   * - Bridge switch drain-source and drain-gate voltage
     - 1.8 V
     - 10 % below the lowest drain breakdown of the core devices, the NMOS BVDSS of 2.0 V at L = 0.13 um (SG13G2 Process Specification, section 2.1 NMOS). In the dead time the inductor current takes an output past its rail. Each switch gate then rests just below threshold, so the switch pulled past its rail conducts in reverse through its channel and the off switch sees at most 1.57 V at 1.32 V over the four corners and 1.58 V at the ff_wcs_cold crossing in the power and fullscale runs of the clean-clone CI run of 2026-12-25 at 08:34, extracted integrator with the other blocks from their schematics (rows switch_voltage and switch_voltage_fullscale).
   * - VDDA, VDDP
     - 1.32 V
     - the top of the operating range, the highest supply simulated

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply, VDDA and VDDP (V)
     - 1.1
     - 1.2
     - 1.32
   * - Ambient temperature (C)
     - 0
     - 27
     - 70
   * - VREF (V)
     -
     - 0.9
     -
   * - Logic input low level, DIN, SQW and TRIM5 to TRIM0 (V)
     -
     - VSSA
     -
   * - Logic input high level, DIN, SQW and TRIM5 to TRIM0 (V)
     -
     - VDDA
     -
   * - Stream clock (MHz)
     -
     - 20.48
     -
   * - Carrier, SQW (kHz)
     -
     - 625
     -
   * - Load (ohm), behind 100 uH per side and 80 nF across
     -
     - 36
     -

Electrical characteristics
--------------------------

Each row of the specification, with its limit and the least, typical and
greatest figure over the four corners (tt at 1.2 V and 27 C, slow_cold at
1.1 V and 0 C, slow_hot at 1.1 V and 70 C, fast_cold at 1.32 V and 0 C; the
resistor and capacitor corners follow the process). Typical is tt, or the
median of the eight mismatch samples for the offset rows. The table is
generated from the sign-off run's figures by ``python3 -m dabtrim.datasheet``.

.. include:: characteristics.rst

The drawn first integrator is also judged alone, with its DRC, LVS and the
noise of its extracted netlist.

.. include:: characteristics_integrator.rst

At the ff_wcs_cold crossing, where the comparator's blanking hold is longest
against its fastest stages, the fullscale bench's rows are held in CI too.

.. include:: characteristics_crossing.rst

Typical curves
--------------

Efficiency against load power, transistors at tt (``make efficiency-curve``,
run on 2026-12-23 from 23:58 at commit e78fe9b, on the present bridge with
its switch gates parked near threshold in the dead time): 65.0 % at
0.86 mW, 78.0 % at 1.95 mW, 84.0 % at 3.46 mW, 87.5 % at 5.40 mW, 89.4 % at
8.00 mW and 90.3 % at 10.59 mW. The efficiency row stays above 75 % from
about 1.7 mW up. The model's records below were run on the earlier bridge,
whose outputs were clamped by Schottky diodes and whose VDDP bank was MIM,
and were not run again on the present one.

.. image:: efficiency.png

THD+N against output level and against frequency, the output spectrum at
1 kHz and -3 dBFS, idle-channel noise and supply rejection come from the
real-number model at every corner, with the parameters that block
simulations gave at that corner. doc/model_records.rst holds the figures and
their runs.

.. image:: model_level_sweep.png

.. image:: model_frequency_sweep.png

.. image:: model_spectrum.png

.. image:: model_supply_rejection.png

The trim code spread over 32 mismatch samples at tt (``make tester``) is
given under the trim procedure below, and the drawn first integrator
follows.

.. image:: integrator_layout.png

Area
----

.. include:: area.rst

The bridge's share is mostly its switches and the VDDP bank, 800 pF of
PMOS gate capacitance (0.065 mm2 of gate).

Application notes
-----------------

LC filter
~~~~~~~~~

The loop is specified and simulated with 100 uH in series with each output,
80 nF across the load and a 36 ohm load. The inductors have a Q of 20 at
625 kHz. With 200 uH in series and 80 nF across, the filter's corner sits
near 40 kHz, above the audio band and far below the carrier, so the carrier
ripple reaches the load about 48 dB down. A smaller inductor raises the ripple current and the switch
loss, and the efficiency figures above no longer hold.

Trim procedure
~~~~~~~~~~~~~~

The offset is trimmed once at test, at 27 C and 1.2 V. The tester powers the
macro up with SQW running, pulses the engine's start and waits for
done. The engine gives the macro the idle stream (0101...), and for each of
the six bits, MSB first, it sets the trial code, waits 1024 clock cycles for
the loop to settle and counts SENSP against SENSM over 8192 cycles, exactly
250 carrier periods. It keeps the bit if the count is at most +4, half an
LSB at 1.2 V. A search takes 6 x 9216 = 55296 cycles, 2.7 ms. The engine then
holds the found code on TRIM until reset, and the tester reads it and
measures the offset.

Because 2.7 ms of stream is far too long to simulate on transistors, the
trim bench and the tester measure each sample's offset and DAC step on the
transistor netlist (codes 16 and 48), run the engine's RTL against the
model's trim view set to them, and measure the selected code on transistors
again. ``make tester`` does this for 32 mismatch samples at tt
(``tester/procedure.py``). The trim view puts the null of SENSP against
SENSM exactly at zero output, so the offset_trimmed figures and the offsets
below leave out where that null sits on transistors. The spread below was
run on the earlier bridge with Schottky clamps and was not run again on the
present one.

.. include:: tester_spread.rst

.. image:: trim_codes.png

The stream clock and the carrier are locked at 32.768 cycles a period, so the
engine's count moves in steps of 4. Measured from the null of SENSP against
SENSM, the residual after trim is therefore up to half an LSB (0.65 mV) plus
0.59 mV of count error, before the drift over supply and temperature.

That null is not zero output. SENSP and SENSM follow the high-side gate
drives, not OUTP - OUTM, and on transistors their null sits above zero
output, so the output offset after the engine's own search can exceed the
sum above. It did on a mismatch sample at 27 C and 1.2 V, with the engine's
search run against that sample's own transistor sense outputs: that case
fails the sum. No bench of the project finds the null of the transistor
sense outputs, so no figure in this datasheet gives that term.

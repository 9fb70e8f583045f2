# dabtrim

dabtrim is a closed-loop class-D speaker driver macro for IHP SG13G2. It turns a
1-bit audio stream at 20.48 MHz into up to 11 mW in a bridge-tied 36 ohm load
behind 100 uH per side and 80 nF, from a single 1.2 V rail (1.1 to 1.32 V) over
0 to 70 C. The bridge outputs feed back through resistors to an assisted first
integrator, so the loop corrects supply ripple, dead time and switch resistance,
and a 6-bit R-2R DAC trims the output offset at the first virtual grounds.

Every analog block is hand-written SPICE on the PDK's sg13_lv devices, rppd
resistors and cap_cmim capacitors. The first integrator (OTA1, the current
assistants, the input DAC, Rin, Rfb and C1) is drawn by `layout/integrator.py`
and every whole-macro bench simulates its extracted netlist, Magic's extraction
with each device's gate fingers merged back into one transistor
(`python3 -m dabtrim.merge`, run by `make merged`); the other blocks are
simulated from their schematics with estimated wire loads.

The datasheet, with every row's figures over the corners, typical curves and
application notes, is [doc/datasheet.rst](doc/datasheet.rst).

![Drawn first integrator](doc/integrator_layout.png)

```
            VREF 0.9 V                          TRIM[5:0]
               |                                    |
   DIN --> input DAC --Rin--+               trim_dac (R-2R) --Rinj--+
      \                     v                                       v
       +-> input assist -> [ OTA1 + C1 ] --R2||Cz--> [ OTA2 + C2 ] --> comparator --> buffers --> H-bridge --> OUTP/OUTM
                            ^   integrator             ^  carrier_integrator  dead time   bridge          |
   OUTP/OUTM ----> fb assist+   (VG <- Rfb <-----------|--------------------------------------------------+
                                                SQW 625 kHz --Rtri
   master_bias: OTA1, OTA2, comparator, assistants      load: 100 uH each side, 80 nF and 36 ohm across
```

## Results

Figures come from the clean-clone CI run of 2026-12-25 at 08:34 (`.ci/run`
with an empty HOME, commit e6a6ad5, 43.4 minutes on eight cores, see
doc/ci_time.rst). It ended SIGNOFF PASS for dabtrim (every row of the
specification and the three planted faults), for the ff_wcs_cold crossing
and for the drawn integrator. Every whole-macro figure simulates the
extracted first integrator, with its fingers merged back, and the other
blocks, the bridge with its switch gates parked near threshold in the dead
time among them, from their schematics. The integrator bench simulates the
extracted integrator too, with OTA1 and the assistants beside it from their
schematics. Noise and the stability rows run on the schematics of their
blocks, and noise_drawn on the extracted integrator alone. The model's rows
take their parameters from block simulations at the same corner. Where a
row's figures differ little over the corners, the table gives the tt
figure and the range; doc/characteristics.rst has every row with its
minimum, typical and maximum.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| gain_error (%) | at most 3 | 0.54 | 0.49 | 0.57 | 0.52 | extracted integrator | met |
| offset_trimmed (mV, 8 samples at tt) | at most 2 | 1.33 worst | | | | extracted integrator, code from the engine RTL | met |
| offset_untrimmed (mV) | reported | 0.21 to 2.33 | | | | extracted integrator | |
| idle_current (uA) | at most 500 | 318.5 | | | | extracted integrator | met |
| efficiency (%) at 8 mW | at least 75 (stretch 85) | 89.4 | 89.5 | 88.6 | 89.0 | extracted integrator, 1 nH pins | met |
| one_pulse_per_period | exactly 1 | 1 | 1 | 1 | 1 | extracted integrator, 1 nH pins; also 1 at the ff_wcs_cold crossing | met |
| switch_voltage (V) | at most 1.8 | 1.44 | 1.32 | 1.35 | 1.52 | extracted integrator, 1 nH pins | met |
| switch_voltage_fullscale (V) | at most 1.8 | 1.48 | 1.33 | 1.37 | 1.57 | extracted integrator, 1 nH pins; 1.58 at the ff_wcs_cold crossing | met |
| thd (dB, 1 kHz, -3 dBFS) | at most -60 (stretch -70) | -79.47 | -76.18 | -75.50 | -81.92 | model | met |
| model_agreement (% of 0.9 V) | at most 1 | 0.219 | 0.111 | 0.193 | 0.239 | model against extracted integrator | met |
| function_tt, 6.25 kHz tone error (%) | at most 3 | 0.84 | | | | extracted integrator | met |
| function, 6.25 kHz tone error (%) | at most 5 | 0.84 | 1.22 | 1.27 | 0.65 | extracted integrator | met |
| dc_overshoot (%) | at most 25 | 13.2 | 15.1 | 15.2 | 15.8 | extracted integrator | met |
| vg_bridge_charge (fC) | at most 3 | 0.94 | 1.37 | 0.51 | 1.06 | extracted integrator | met |
| noise (uVrms at the load) | at most 60 | 30.3 | 30.3 | 35.5 | 26.7 | schematic | met |
| noise_drawn (uVrms, integrator alone) | at most 60 | 26.1, 23.4 to 29.8 over the corners | | | | extracted integrator | met |
| ota1_stability (deg) | at least 45 | 88.6 | 90.3 | 86.2 | 90.8 | schematic | met |
| ota1_cm_stability (deg) | at least 45 | 64.2 to 76.3 over the corners | | | | schematic | met |
| ota2_stability (deg) | at least 45 | 92.2 | 92.1 | 92.5 | 91.9 | schematic | met |
| ota2_cm_stability (deg) | at least 45 | 75.7 | 81.9 | 82.7 | 67.5 | schematic | met |
| bias_stability (deg) | at least 45 | 68.4 | 70.1 | 74.9 | 61.1 | schematic | met |
| bias_startup (us, slower of the two ramps) | at most 20 | 3.23 | 5.57 | 4.89 | 2.15 | schematic | met |
| engine_bench (failed checks) | 0 | 0 | | | | engine RTL against the model's trim view | met |
| engine_reset (unknown outputs) | 0 | 0 | | | | engine RTL | met |
| engine_setup, engine_hold (ns) | at least 0 | 28.65, 0.118 | | | | routed engine, slow and fast libraries, 5 % derate | met |
| engine_route (violations) | 0 | 0 | | | | routed engine | met |

The power and fullscale runs also print each rail's worst excursion from its
pin: VDDP 3.5 to 5.7 %, VDDA 0.25 to 0.39 % and VREF 0.53 to 0.76 % over the
corners, inside the 10 % that the bank is sized for.

noise_drawn is from `signoff run signoff/integrator.toml` of the same run,
which also holds the drawn integrator to zero DRC errors and an LVS match and
catches the planted layout fault. In the trim bench each of the eight
samples took its code from the engine's RTL, and the trimmed offsets sit
within 1.33 mV of zero in every sample over supply and temperature.
vg_bridge_charge is the virtual-ground error charge per bridge edge of the
first integrator; the sense delay that brings it under 3 fC on the drawn
integrator is in doc/design_notes.rst. The crossing corners are in
doc/crossings.rst.

Longer runs outside CI, recorded in the datasheet: `make tester` over 32
mismatch samples at tt (2174 s, 2026-12-23) chose codes 31 (4 samples), 32
(12), 33 (8), 34 (7) and 35 (1), with untrimmed offsets from -3.82 to +1.61 mV
(sigma 1.21 mV) and trimmed offsets from -0.40 to +0.83 mV (sigma 0.38 mV).
`make efficiency-curve` on transistors at tt, on the present bridge
(2026-12-23 from 23:58), gave 65.0 % at 0.86 mW, 78.0 % at 1.95 mW, 84.0 % at
3.46 mW, 87.5 % at 5.40 mW, 89.4 % at 8.00 mW and 90.3 % at 10.59 mW. The
tester spread ran on the earlier bridge, with Schottky clamps on its outputs
and a MIM bank on VDDP, and was not run again on the present one; so were the
model's long records.

## Setting up and running

The project needs the `signoff` command, ngspice 45 and its shared library
(`libngspice.so.0`) with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic
and Netgen for the drawn integrator, Icarus Verilog for the model and the trim
engine, Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for
the engine's flow, Python 3 with numpy, pytest, gdstk and matplotlib, and
make. `signoff` is the
project's sign-off tool: only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tone` | installs the Python packages, writes the streams, draws and extracts the integrator and runs the main job, the 6.25 kHz tone through the whole macro at the typical corner, printing `amplitude_error_pct` |
| `make test` | installs the Python packages, runs the unit tests of the measurement code, draws and extracts the integrator and then runs `signoff run` on every configuration in `signoff/`, side by side (`integrator.toml`: DRC, LVS, noise and the layout fault of the drawn integrator; `dabtrim.toml`: every row over every corner, sample and planted fault; `crossing.toml`: the fullscale bench's rows at the ff_wcs_cold crossing) |

`make bench BENCH=dc CORNER=slow_hot` runs one bench at one corner while
designing. `make layout` writes `build/gds/integrator.gds`, `make merged` the
netlist with its fingers merged back, `make crossings`
runs the block benches, power and fullscale at the crossing corners into
`doc/crossings.rst`, and `make split-rail` runs the split-rail offset study.
`make engine` and `make engine-flow` run the trim engine's testbench, reset
test and flow, and `make tester` the production trim procedure over 32
mismatch samples at tt, printing the code spread. `make model-params` writes
the model's parameters at the four corners from the block simulations, `make
model-records` runs the model's long records (THD+N against level and
frequency, the 1 kHz spectrum, idle-channel noise, supply rejection) at every
corner, `make model-tone` sets the transistor tone's spectrum beside the
model's, `make model-plots` draws them, and `make efficiency-curve` runs the
power bench at six densities on transistors at tt.
CI (`.ci/run`) installs what it uses, runs `make test` and prints
`signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file; `dabtrim.spice` is the top level, the six leaves are listed in `signoff/dabtrim.toml` |
| layout/ | the gdstk script that draws the first integrator from the kit's PCells, and its picture |
| benches/ | ngspice decks, one for each row, and the block benches used while designing |
| dabtrim/ | Python: delta-sigma streams, period averages, edge counts, Fourier amplitude, THD, phase margin, noise referral, the block simulations that give the model its parameters, the model and engine runners and the merge of the extracted integrator's fingers |
| model/ | the real-number SystemVerilog model, one module a block, and its testbench |
| rtl/ | the trim engine |
| flow/ | the engine's run through the OpenROAD flow and its timing script |
| tester/ | the production trim procedure and the code spread |
| signoff/ | the sign-off configurations (the whole macro, the drawn integrator, the ff_wcs_cold crossing), the locked limits and the list of open items |
| tests/ | unit tests of the Python code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | datasheet, design review, design notes, model records, crossings and CI time |

## Benches

| Bench | Row | What it runs |
|---|---|---|
| dc | gain_error | whole macro at densities 0.25 then 0.75 from a settled start, bridge averages over 13 carrier periods each with the charge left on C1 taken off (Rfb C1 of the corner, from the passives deck), each against the stream's own mean over its window; later windows show that the figure has settled |
| trim | offset_trimmed, offset_untrimmed | one mismatch sample a run, every window in a process forked from one loaded circuit, the code chosen from two of them (see below) |
| idle | idle_current | whole macro from a supply ramp with the idle stream 0101..., supply current over 13 periods |
| power | efficiency, switch_voltage | steady 8 mW (density 0.804) with 1 nH pins, load power over supply power including VREF, rail excursions and the peak drain-source and drain-gate voltage of the four bridge switches |
| fullscale | one_pulse_per_period, switch_voltage_fullscale | density 0.95 with 1 nH pins, transition pairs of both comparator outputs in each of 13 periods, switch voltages; under gear, and also at the ff_wcs_cold crossing (`signoff/crossing.toml`) |
| tone | function_tt, function | 6.25 kHz at -6 dBFS from a supply ramp, fundamental of the bridge difference over one signal period (100 carrier periods) |
| dc | dc_overshoot | overshoot of the per-period bridge averages after the density step, against the step |
| integrator | vg_bridge_charge | integrator leaf with bridge and stream squares: virtual-ground error charge per stream edge and per bridge edge, against the other's state |
| noise | noise | .noise of the integrator leaf, trim DAC and master bias with a bench DC servo, referred to the load |
| ota1_loop, ota1_cm, ota2_loop, ota2_cm, bias_loop | stability rows | loop gain by double injection with the real loads and a bench DC servo; the least margin over every unity crossing above 1 Hz |
| startup | bias_startup | master bias from a 100 us and from a 1 us supply ramp |
| model_thd | thd, thd_stretch | block simulations at the corner give the model its parameters (`dabtrim.blocks`), then the real-number model runs a 1 kHz, -3 dBFS stream for 0.5 ms and two signal periods, THD of the bridge difference |
| agreement | model_agreement | the same block simulations (the first of the two benches at a corner runs them, the other takes its parameters), the dc bench's transient of the whole macro (density 0.25 from a settled start, 0.75 after the step; whichever of the two benches comes first at a corner runs it and the other reads it, `dabtrim/shared.py`), and the model on constant streams of both densities; each side against its own stream's mean, C1's charge taken off the transistor windows, worst difference in % of 0.9 V |
| engine_sim | engine_bench | the trim engine's RTL in Icarus around the model's trim view (`model/trim_sense.sv`): offsets on both sides of code boundaries, both signs, both ends of the span, three DAC steps and three supplies, each against the code that the rule gives |
| engine_reset | engine_reset | the engine from unknown inputs and state through reset, unknown or floating outputs counted |
| engine_flow | engine_setup, engine_hold, engine_route | the engine through the PDK's stock OpenROAD flow, routed and timed at the slow and fast libraries with a 5 % derate (`flow/engine.py`) |

Streams come from a seeded second-order delta-sigma modulator
(`python3 -m dabtrim.fullloop streams build/streams`, which `make streams`
runs). Every whole-macro deck drives digital inputs from 1 ns edges through
100 ohm and the specification's load (`benches/whole_macro.inc`). Power and
fullscale feed every supply, ground, reference and output pin through 0.1 ohm
and 1 nH (`benches/packaged_loop.inc`), against on-chip decoupling damped by
series rppd on VDDA, VDDP and VREF. The fullscale bench runs gear integration,
because trapezoidal steps rang on the comparator's blanking latch at the
ff_wcs_cold crossing (doc/design_notes.rst). The pins made those runs 1.6 to 1.9 times
as long, so dc, idle, tone and trim keep 0.1 ohm pins without the 1 nH
(`benches/full_loop.inc`). The tone runs at reltol 1e-3, which moved its
amplitude error by about 0.05 % at most against 1e-4; every other whole-macro
bench runs at 1e-4.

The dc, idle, power, fullscale and tone benches run their decks through
`python3 -m dabtrim.run`, a signoff command bench that builds the netlist from
signoff's header and cells, loads it into the ngspice shared library and runs
the deck's control lines. Whole-macro transients stop now and then on a
timestep too small at a comparator decision, because the first Newton
iteration of a long step there sends nodes far outside the rails and the PSP
model returns NaN (doc/design_notes.rst). `dabtrim/session.py` therefore runs
each transient in 2 us segments and forks the process at every segment
boundary. A segment that stops is run again from its boundary with a
breakpoint just after the stop, up to six times, so a stop costs at most one
segment. Any other error fails the bench. Whole-macro runs at a steady
density start from `benches/settled_start.inc`, which holds the integrators,
carrier and bridge at their steady levels for the operating point.

The trim bench takes its code from the trim engine. From the offsets measured
at codes 16 and 48 at 27 C and 1.2 V it sets the model's trim view to that
sample's offset and DAC step, runs the engine's RTL through a whole search in
Icarus (`dabtrim/engine.py`), and holds the code that the engine selects. One
search is 2.7 ms of stream, far too long for transistors. The chosen code is
then measured on transistors at 27 C and 1.2 V and held at 0 and 70 C, 1.1
and 1.32 V. Every window runs in a process forked from the loaded circuit,
each process prints the mismatch of two master-bias devices, and the bench
fails unless all seven agree. Each window covers 5 carrier periods from
1.8 us after its operating point, takes off the charge that it leaves on C1,
and is read twice, half a stream period apart, so the idle stream's partial
cycles at its ends balance. It runs at a 2 ns step, at which every window of
two samples agreed with reltol 1e-5 within 0.14 mV (doc/ci_time.rst). Each
hold ramps its supply from 1.2 V.

## Area

The drawn first integrator covers 0.246 mm2 on its GDS. The other blocks
are not drawn yet and are given by their devices' footprints (`make area`,
doc/area.rst): bridge 0.107 mm2 (switches, drivers and the 800 pF PMOS bank
on VDDP), carrier integrator 0.022, trim DAC 0.007, master bias 0.006,
comparator 0.001 and the VDDA and VREF banks 0.050 mm2. The macro takes at
least 0.44 mm2, before the spacing and wiring of the blocks still to draw.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is
not built yet. It holds no item: every row of the specification is met at
the four corners, and one_pulse_per_period, which once read 2 at the
ff_wcs_cold crossing, is met there and held in CI by
`signoff/crossing.toml`. Every cell places only sg13_lv devices, rppd
resistors and cap_cmim capacitors (with the kit's cparasitic wire loads),
which `tests/test_devices.py` checks.

CI took 43.4 minutes on eight cores in the clean-clone run of 2026-12-25
at 08:34 and 42.3 minutes in the one at 12:41 (commit 91e2a28, only
documents and a docstring changed, every figure the same), inside the 45 minutes that it may
take, and 50.3 minutes on 2026-12-24. The host's rate read 9.2 us a CPU
minute on 2026-12-24, 9.7 after the run at 08:34 and 10.7 after the one at
12:41. The longest single runs were the crossing's fullscale run (16.9
minutes at 08:34, 15.9 at 12:41) and dc (15.9 minutes at fast_cold at
08:34, 16.0 at slow_cold at 12:41), and neither bench's `minutes` is three
times its run time (doc/ci_time.rst, with the host's rate and the run's CPU
time). signoff starts the runs in the order of the
specification's rows, so the four tone runs start after everything before
them and end the run.

`signoff run signoff/integrator.toml --release` ended SIGNOFF PASS on
2026-12-25 at 09:23, on commit e6a6ad5's layout. `--release` was not run on `signoff/dabtrim.toml`,
because a whole run takes about 40 minutes.

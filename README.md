# dabtrim

dabtrim is a closed-loop class-D speaker driver macro for IHP SG13G2. It turns a
1-bit audio stream at 20.48 MHz into up to 11 mW in a bridge-tied 36 ohm load
behind 100 uH per side and 80 nF, from a single 1.2 V rail (1.1 to 1.32 V) over
0 to 70 C. The bridge outputs feed back through resistors to an assisted first
integrator, so the loop corrects supply ripple, dead time and switch resistance,
and a 6-bit R-2R DAC trims the output offset at the first virtual grounds.

Every analog block is hand-written SPICE on the PDK's sg13_lv devices, rppd
resistors and cap_cmim capacitors, simulated with estimated wire loads. Nothing
is drawn yet.

```
            VREF 0.9 V                          TRIM[5:0]
               |                                    |
   DIN --> input DAC --Rin--+               trim_dac (R-2R) --Rinj--+
      \                     v                                       v
       +-> input assist -> [ OTA1 + C1 ] --R2||Cz--> [ OTA2 + C2 ] --> comparator --> buffers --> H-bridge --> OUTP/OUTM
                            ^   integrator             ^  carrier_integrator  dead time   bridge          |
   bridge drive -> fb assist+   (VG <- Rfb <-----------|--------------------------------------------------+
                                                SQW 625 kHz --Rtri
   master_bias: OTA1, OTA2, comparator, assistants      load: 100 uH each side, 80 nF and 36 ohm across
```

## Results

RESULTS_TABLE

## Setting up and running

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. `signoff` is the
project's sign-off tool: only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tone` | installs the Python packages, writes the streams and runs the main job, the 5 kHz tone through the whole macro at the typical corner, printing `amplitude_error_pct` |
| `make test` | installs the Python packages, runs the unit tests of the measurement code and then `signoff run signoff/dabtrim.toml` over every corner, sample and planted fault |

`make bench BENCH=dc CORNER=slow_hot` runs one bench at one corner while
designing. CI (`.ci/run`) installs what it uses, runs `make test` and prints
`signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file; `dabtrim.spice` is the top level, the six leaves are listed in `signoff/dabtrim.toml` |
| benches/ | ngspice decks, one for each row, and the block benches used while designing |
| dabtrim/ | Python: delta-sigma streams, period averages, edge counts, Fourier amplitude, phase margin, noise referral and the trim search |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests of the Python code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design review, design notes and CI time |

## Benches

| Bench | Row | What it runs |
|---|---|---|
| dc | gain_error | whole macro at densities 0.25 then 0.75 from a settled start, bridge averages over 13 carrier periods each |
| trim | offset_trimmed, offset_untrimmed | one mismatch sample a run, four transients in one ngspice process (see below) |
| idle | idle_current | whole macro from a supply ramp with the idle stream 0101..., supply current over 13 periods |
| power | efficiency | steady 8 mW (density 0.798), load power over supply power including VREF |
| fullscale | one_pulse_per_period | density 0.95, transition pairs of both comparator outputs in each of 13 periods |
| tone | function_tt, function | 5 kHz at -6 dBFS from a supply ramp, fundamental of the bridge difference over one signal period |
| noise | noise | .noise of the integrator leaf, trim DAC and master bias with a bench DC servo, referred to the load |
| ota1_loop, ota1_cm, ota2_loop, ota2_cm, bias_loop | stability rows | loop gain by double injection with the real loads and a bench DC servo; the least margin over every unity crossing above 1 Hz |
| startup | bias_startup | master bias from a 100 us supply ramp |

Streams come from a seeded second-order delta-sigma modulator
(`python3 -m dabtrim.fullloop streams build/streams`, which `make streams`
runs). The whole-macro decks (`benches/full_loop.inc`) feed every supply,
reference and output pin through 0.1 ohm, digital inputs from 1 ns edges
through 100 ohm, and drive the specification's load. The 1 nH that the plan
puts in series with each pin is left out. With it the runs rang at several
hundred MHz and took three times as long, and the damped decoupling that cured
the ringing made ngspice stop on a timestep too small at comparator decisions
(see doc/design_notes.rst). The bridge keeps its 97 pF of rail decoupling.

The dc, idle, power, fullscale and tone benches run their decks through
`python3 -m dabtrim.run`, a signoff command bench that builds the deck from
signoff's header and netlist, runs ngspice and prints the figures. A run that
stops on a timestep too small is run again with the KLU solver, then with gear
integration and a 0.2 ns or 0.1 ns step limit (five attempts in all, listed in
`dabtrim/run.py`), and the figures say how many attempts it took; any other
error, or a stop in the last attempt, fails the bench. The trim
bench reruns a stopped transient in the same process with gear integration and
a 0.2 ns, then a 0.1 ns step limit. Whole-macro runs at a steady density
start from `benches/settled_start.inc`, which holds the integrators, carrier
and bridge at their steady levels for the operating point.

The trim bench does not use the trim engine yet, since the engine is not built.
It applies the engine's rule in Python instead: from the offsets measured at
codes 16 and 48 it predicts each trial code's count over 8192 cycles and keeps
a bit while that count is at most +4. The four transients of a sample run in
one ngspice process in pipe mode, so they share one mismatch draw.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is
not built yet: the real-number model, the trim engine, the integrator's layout,
the tester procedure, the datasheet and three planted faults.

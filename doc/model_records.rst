Model records
=============

The real-number model (model/*.sv, run in Icarus by ``dabtrim/model.py``) steps
the loop at one eighth of a stream bit (6.1 ns). The comparator's crossing is
interpolated inside the step, and the bridge applies its edges, dead time and
body-diode levels at their own times inside later steps, so the PWM is
naturally sampled as on transistors. The first integrator takes the
virtual-ground error charge of every stream and bridge edge, interpolated
between the three measured output levels. Halving the step moved the THD at
1 kHz and -3 dBFS from -80.896 to -80.904 dB. The model runs
1 ms in about 4 s on one core.

Every record below was run on 2026-12-23 at tt, source model, with the
hand-written parameter file ``tests/cases/model_params_typical.txt`` (first-cut
sizes, not block simulations), because the block-parameter extraction did not
complete at the time. The other corners are not run yet. ``make model-records``
runs every corner from the model_params bench and ``make model-plots`` draws
the pictures.

THD and THD+N against output level
----------------------------------

1 kHz, 0.5 ms settling, two signal periods. THD takes harmonics 2 to 10, and
THD+N every 500 Hz bin from 500 Hz to 20 kHz.

======  ==========  =========
dBFS    THD+N (dB)  THD (dB)
======  ==========  =========
-60     -12.2       -31.2
-40     -32.8       -47.8
-20     -50.7       -59.3
-10     -60.5       -70.3
-6      -64.5       -81.5
-3      -68.0       -80.9
-1      -67.6       -76.8
======  ==========  =========

.. image:: model_level_sweep.png

The THD+N is set by an in-band floor of about 0.2 mV, which is the stream's
shaped noise folded into the band by the carrier (it stays with ideal
parameters). At low levels it also dominates the harmonic bins.

THD and THD+N against frequency
-------------------------------

-3 dBFS, windows of whole periods and at least 2 ms (one period at 100 to
500 Hz). THD takes the harmonics up to 20 kHz and is not given at 20 kHz.

==========  ==========  =========
Hz          THD+N (dB)  THD (dB)
==========  ==========  =========
100         -67.3       -93.1
200         -68.1       -110.8
500         -68.6       -91.1
1000        -68.0       -80.9
2000        -64.6       -68.6
5000        -59.7       -59.8
10000       -69.2       -81.5
20000       -66.3
==========  ==========  =========

.. image:: model_frequency_sweep.png

Output spectrum
---------------

1 kHz at -3 dBFS over 10 ms (100 Hz bins): THD -80.5 dB, THD+N -67.6 dB.

.. image:: model_spectrum.png

Idle channel
------------

Modulator input at zero over 50 ms (20 Hz bins), 20 Hz to 20 kHz at the
bridge: 175 uVrms, with the largest tone 27.6 uVrms at 17.7 kHz.

Supply rejection
----------------

A 50 mV sine on VDDP with the idle stream, one to 100 signal periods of at
least 1 ms. The output is the bridge component at the ripple frequency.

==========  ===========  ==============
Hz          output (uV)  rejection (dB)
==========  ===========  ==============
100         0.4          101.2
1000        57.4         58.8
5000        57.3         58.8
10000       56.0         59.0
20000       69.2         57.2
==========  ===========  ==============

Note that from 1 kHz up the output sits at the level of the idle floor in a
1 ms bin, so these rows are probably the floor and not the ripple. They are a
lower bound on the rejection until a longer window or a second seed is run.

Transistors beside the model
----------------------------

The tone bench (6.25 kHz at -6 dBFS, the same seeded stream) ran once on
transistors at tt, extracted integrator, in 502 s wall time on one core. The
model ran the same stream with the hand-written parameters. Both are read over
one signal period from 20 us.

=========  ===========  ==========
Harmonic   transistors  model
=========  ===========  ==========
1 (V)      0.4538       0.4563
2 (dB)     -59.1        -58.4
3 (dB)     -58.6        -51.2
4 (dB)     -58.7        -62.7
5 (dB)     -54.6        -53.9
6 (dB)     -63.3        -60.8
7 (dB)     -51.9        -50.3
8 (dB)     -63.2        -59.7
9 (dB)     -48.3        -50.1
10 (dB)    -49.1        -46.6
=========  ===========  ==========

.. image:: model_tone.png

A 160 us window has 6.25 kHz bins, so both columns are mostly the folded
stream noise and agree in level (THD -43.8 dB on transistors, -42.5 dB on the
model), not harmonic by harmonic. The transistor run starts from a supply
ramp and the model from rest.

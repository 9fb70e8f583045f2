* whole macro with its load and digital drivers, less the pins
* Decks give the supply node (supply), the stream bits (dinbits, 0 to 1) and the pins, through
* full_loop.inc or packaged_loop.inc.

* The loop switches at every stream and bridge edge, so the step count sets the run time. We
* use trapezoidal integration and a loose truncation-error factor (trtol 50 moved 13-period
* averages by 0.13 mV against trtol 25 under gear). The decks' 5 ns print step is also the
* step limit; against 1 ns it halves the run time and moved the power averages by 0.02 %.
* The 1 Gohm shunt on every node adds at most about 1 nA at any node.
.options method=trap trtol=50 rshunt=1e9

* stream and carrier clock, 1 ns edges through 100 ohm
bdin din_s 0 v=v(dinbits)*v(supply)
rdin din_s DIN 100
* The carrier starts at its centre: SQW is high for the first quarter period.
vsqwbits sqwbits 0 PULSE(1 0 0.4u 1n 1n 799n 1.6u)
bsqw sqw_s 0 v=v(sqwbits)*v(supply)
rsqw sqw_s SQW 100

.include ../cells/dabtrim.spice
xdut VDDA VSSA VDDP VSSP VREF DIN SQW TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTM SENSP SENSM dabtrim

* sense outputs into the trim engine's inputs
rsensp SENSP sensp_pin 100
csensp sensp_pin 0 20f
rsensm SENSM sensm_pin 100
csensm sensm_pin 0 20f

* load from the output pins' outer nodes: 100 uH per side with Q 20 at 625 kHz, 80 nF and 36 ohm across
lfiltp outp_c loadp 100u
rfiltp outp_c loadp 7.85k
lfiltm outm_c loadm 100u
rfiltm outm_c loadm 7.85k
cload loadp loadm 80n
rload loadp loadm 36

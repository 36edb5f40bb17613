# Design notes

Each design failure met while building RUMLE, with its cause and fix. Figures are from schematic runs unless a note says otherwise.

## Comparator and SR latch

- **Latch stalled near 1.67 V with a 35 fF tail capacitor.** The tail charge ran out before the integrating nodes had fallen far enough to turn on the latch NMOS. The tail capacitor is now a 7 x 7 um MIM (about 100 fF), so the latch completes and its low nodes settle at the tail voltage.
- **A 0.1 LSB input was decided the wrong way.** The SR latch's input capacitance follows its stored state, which loaded the latch nodes unequally and gave an offset that favoured the last decision. Two inverters now buffer each comparator output, which also restores the full swing.
- **The noise estimate read low.** Slices of the integration window taken during the clock edge looked quiet, and capacitive feedthrough raised the gain at high frequency. The biased copy now takes its clock level from the transient, and the gain is read at low frequency.
- **SR latch leaked 58 nA at fast_hot.** High-threshold PMOS and 0.3 um NMOS bring it to 0.5 nA.
- **Noise spread of 1.78 instead of about 1.4 (open).** The comparator reads 0.31 LSB at slow_cold, 0.40 at tt and 0.55 at fast_hot. The locked row (0.3 to 0.6 LSB) holds, but fast_hot is above the 0.52 LSB that the estimator budget assumes. The integration lasts only 0.3 to 0.7 ns and ends when the latch fires, not when the tail capacitor fills, so the charge limit of the capacitor tail never acts. Explicit capacitors at the integrating nodes (1 x 1 um MIM) made the spread 2.04 and the noise too low, so the first cut has none, which departs from the plan. A double-tail comparator, whose preamplifier stops when its tail fills and hands over to a separate latch, is the likely fix.
- **Offset sigma of about 5.9 mV over 8 mismatch samples at tt (open).** The test-mode search needs 3.9 mV or less. One sample read +15 mV. The 1 um2 input pair is the likely cause, and a pair of 2.3 times the area conflicts with the noise window at present.

## Bootstrapped switch

- **Power-down leakage of 348 nA per switch at ff and 125 C.** The 0.15 um PMOS devices leak about 190 nA/um there. Every PMOS in the switch is now 0.3 um long or more, which leaves 0.8 nA per switch (a separate deck of the switch, outside the repository, ff 1.9 V 125 C).
- **Ron rose at ff and 125 C (ratio 1.21 over the input range).** The bootstrap capacitor discharged through the same short PMOS devices during tracking. The longer devices cured it (ratio 1.10).
- **2.15 V drain-source on the gate-discharge cascode at the opening.** The lower device pulled the cascode node down faster than the gate followed. We widened the cascode and narrowed the lower device, which gives 2.02 V for about 0.1 ns at ss and 1.91 V at ff.
- **Ron readings scattered between 80 and 145 ohm in the sampler bench.** A 20 mV probe step sat at the default tolerance, and trapezoidal integration rang on alternate steps. The probe step is now 100 mV, with `reltol=1e-4` and gear integration.
- **Input kick at the opening (not fixed).** The bottom plate drags the input down by up to 76 mV through the input-side device as the gate discharges. It is mostly common mode and cancels in the differential samples (sampling error 0.005 LSB rms at worst).
- **Boosted gate at 1.96 V (open).** At ff and 1.9 V the boosted devices see 1.96 V gate-source and gate-drain, just above the 1.95 V that the 1.8 V devices allow. It has to be checked against the kit's reliability rules before the core is drawn.

## Capacitor DAC and power cell

- **Settling error of 0.14 LSB in the first settling run.** The operating point left the floating top plates near 0 V, so the C8 step forward-biased the hold switch's junction. The bench now starts the top plates at VCM with `.ic`, as the converter does after sampling.
- **Controller rail slower than the reset delay.** With a 60 um header the rail was current-limited and reached 2% of VDDD only after RSTN had risen. The header is now 160/0.25 um in 16 fingers, the gate pull-down 0.5 um wide, and the delay capacitor 350 fF (reset delay 342 to 804 ns over the corners, rail within 2% in 189 to 320 ns).
- **Model parameter error on a 0.42 x 20 um PMOS at ss.** The kit's model rejects that size, so the reset-delay PMOS is two 10 um devices in series.
- **Short PMOS leakage.** The kit's 0.15 um PMOS leaks about 0.24 uA/um at fast_hot, so every pull-up on VDDA or VDDD in the DAC gates and the power cell is 0.35 um long (about 28 pA/um).

## Controller co-simulation

- **ngspice hung at the first step.** The d_cosim bridge to Icarus (ivlng, ngspice 45) maps a port wider than 32 bits wrongly: a 64-bit output word drove only two nodes, and a 59-bit one hung the run. The co-simulation wrapper splits the controller's pins into ports of 32 bits or fewer.
- **Controller outputs stayed unknown.** d_cosim sets an input that starts at 0 without an event, so the asynchronous reset never saw a falling edge. The wrapper drives a falling reset edge in the first picoseconds, as a rail that powers up with RSTN low would.
- **Power figure failed in the sine bench.** `linearize` runs every netlist `.meas` again on its own plot, and a `param` measure then fails. The power is measured in the control block before `linearize`, and the power-down bench uses a plain `.tran` with no control block.
- **The sequence slipped one cycle in the sine run at fast_hot (max error 2.09 LSB).** The clock's input bridge had two thresholds, and a time point inside the 0.2 ns edge made the controller's clock go 0 to x to 1, which Verilog counts as two rising edges. Every input bridge now has a single threshold at half the supply.

# Design notes

Each design failure met while building RUMLE, with its cause and fix. Figures are from schematic runs unless a note says otherwise, and attempts are listed with their figures so that an open limit keeps its record.

## Comparator and SR latch

- **Latch stalled near 1.67 V with a 35 fF tail capacitor.** The tail charge ran out before the integrating nodes had fallen far enough to turn on the latch NMOS. The tail capacitor is now a 7 x 7 um MIM (about 100 fF), so the latch completes and its low nodes settle at the tail voltage.
- **A 0.1 LSB input was decided the wrong way.** The SR latch's input capacitance follows its stored state, which loaded the latch nodes unequally and gave an offset that favoured the last decision. Two inverters now buffer each comparator output, which also restores the full swing.
- **The noise estimate read low.** Slices of the integration window taken during the clock edge looked quiet, and capacitive feedthrough raised the gain at high frequency. The biased copy now takes its clock level from the transient, and the gain is read at low frequency.
- **SR latch leaked 58 nA at fast_hot.** High-threshold PMOS and 0.3 um NMOS bring it to 0.5 nA.
- **Noise spread of 1.78 in the first cut.** The comparator read 0.31, 0.40 and 0.55 LSB at slow_cold, tt and fast_hot. The integration lasted only 0.3 to 0.7 ns and ended when the latch fired, so the charge limit of the capacitor tail never acted, and threshold, overdrive and temperature all moved the noise the same way. Explicit 1 x 1 um MIM capacitors at the integrating nodes made the spread 2.04.
- **A smaller tail capacitor with a weak parallel tail path did not narrow the spread.** Once the capacitor filled, the pair went on integrating in weak inversion, where gm/I follows 1/T, and the spread stayed near 1.75 (4 x 4 and 3 x 3 um tails, 0.42/2 to 0.42/8 um paths).
- **Bleeders at the integrating nodes lifted DP to 2.1 V.** EVAL-gated 0.42 x 8 um bleeders put the window right (0.357, 0.421, 0.479 LSB), but their channel charge pushed DP above VDDA at every evaluation edge. Stacked, PMOS and tail-gated variants were worse or stalled the latch, so the idea was dropped.
- **Fix for the spread: a slow EVAL ramp.** The NOR that makes EVAL now has a weak 0.42 um pull-up, so EVAL rises in 1 to 2 ns and the tail switch limits the pair current along that ramp. The fast corner, whose pair would otherwise fire the latch first, then integrates nearly as long as the slow one. The schematic reads 0.387, 0.419 and 0.379 LSB at slow_cold, tt and fast_hot (spread 1.11), and 0.365 to 0.456 LSB at the five crossings.
- **Latch stalled at ss, -40 C and low capacitance with the slow ramp.** The 100 fF tail filled before the latch had regenerated. A 0.42/4 um NMOS from the tail to VSSA, gated by EVAL, now finishes the regeneration.
- **DP and DN at 2.01 to 2.11 V at the start of evaluation.** The pair's channel forms as the tail switch turns on and takes charge from DP and DN while their reset PMOS are turning off. The slow ramp and 0.7 um DP/DN reset devices cured it.
- **GN at 2.29 V when PD rose with CLKC high.** The node inside the NOR's PMOS stack was pumped above VDDA by the channel charge of the stack. The stack order is swapped (PD on the supply side), and a 2 x 1.5 um NMOS gate capacitor holds GN.
- **The high latch node at 2.06 to 2.14 V in every reset.** Channel charge of the 0.5 to 0.7 um latch gates was the cause. The latch devices are now 0.15 um long, and the LP/LN reset PMOS 1.5 um wide.
- **TAIL at -0.1 V and EVAL at -0.16 V in reset.** Channel charge of the weak path and the tail switch pulled TAIL below ground, which a 1 um discharge device stops. A longer EVAL pull-down did the same to EVAL, so it stays at 0.15 um.
- **The bench's PD edge fell exactly on a CLKC rising edge.** Two pull-downs then reset EVAL at once. PD now rises in the middle of an evaluation, which also tests that PD forces a reset while CLKC asks for an evaluation.
- **Output buffer nodes 74 mV below VSSA at ff, 1.9 V, -40 C (open).** The comparator's largest device voltage read 1.974 V at that crossing against 1.95 V. Buffers 1.5 times wider gave 1.958 V and were not kept. With the 0.84/1 um pair and low-threshold latch NMOS it reads 1.954 V. The case is the own row comparator_stress_ff_cold.
- **Offset sigma rose to 8.8 mV.** The smaller input pair (1 x 0.55 um) and the short latch devices that the stress fixes need are the cause. Test mode no longer needs a bound on the offset, because the tester centres on it, and the own row comparator_offset holds sigma at 15 mV or less for the normal conversion range.

## Comparator noise

The noise figures in the notes above and under Core layout come from the window estimate that the comparator bench used until then. It integrated the pair's .noise density from CLKC falling until the latch nodes had fallen by 5%, and read 1.2 to 2.0 times the noise (0.331, 0.314 and 0.322 LSB at tt, slow_cold and fast_hot, where the present estimate read 0.193, 0.154 and 0.261 LSB on the same core).

- **The window ended while the pair was still fully sensitive.** The pair keeps its sensitivity until the latch regenerates, several nanoseconds after the latch nodes first move, and most of its weight lies after the window. The comparator bench now injects opposite charges on DP and DN, and on LP and LN, every 0.4 ns from CLKC falling to the read of the latch difference, and weights each device's .noise density at its bias by the square of that response. On the core of the time it read under the locked floor at every corner.
- **Temperature set most of the spread.** The pair integrated near threshold, where gm/I follows 1/T, and once Ctail had filled the 0.42/4 um weak path fed the latch about a microamp, so the pair went on integrating for nanoseconds after the latch nodes moved. The input pair now has the low threshold, which keeps it in strong inversion, and the weak path is 0.5 um long.
- **The pair alone stayed under 0.3 LSB at the cold corners.** In strong inversion its gm/I is set by the input common mode less its threshold, and the charge that the latch needs is set by the capacitance of DP and LP, most of it wiring, so neither a shorter take-over nor a smaller pair raised it enough. Each drain now also carries a long device on the other input, which takes back about 0.3 of the signal current and adds its own noise. It is of the pair's type and bias, so the share holds over the corners: 0.338 to 0.523 LSB at the three corners (signoff) and within 0.3 to 0.6 LSB at the crossings (`make crossings`).
- **Systematic offset from the cross-driven devices in one band.** With both in band D, DN had three stubs from band D across LN and DP two from band U across LP, and the trip point moved past the bench's 0.1 LSB decisions. They are now a second cross-coupled quad beside the pair's, so that each integrating node has as many stubs from either band. The clock gate also moved from 4 to 7 um away from the halves, because TAIL and RST, on the latch nodes' rows, met LN and not LP. The trip point without mismatch is 0.15 mV at worst (core's configuration).
- **The second quad's stubs kicked the high latch node higher at the reset edge.** The LP and LN resets are now 2.2 um wide, and the comparator's largest device voltage is 1.995 V at fast_hot and 2.000 V at ff, 1.9 V, -40 C (comparator bench), down from 2.010 and 2.020 V. Both stay open against 1.95 V.
- **The noise floor at the coldest crossing leaves 0.52 LSB at fast_hot.** The noise varies by a factor of about 1.8 over the crossings, mostly with temperature, so the locked 0.3 LSB at the coldest of them sets 0.41 LSB at tt. The tables are generated at that figure. The estimator window's 0.50 LSB and the mode rows at no repeats and at 48 repeats, which hold up to about 0.38 LSB, are missed at fast_hot (48 repeats at every corner) and stay open.

## Bootstrapped switch

- **Power-down leakage of 348 nA per switch at ff and 125 C.** The 0.15 um PMOS devices leak about 190 nA/um there. Every PMOS in the switch is now 0.3 um long or more. The whole converter then draws 0.16 uA in power-down at fast_hot (powerdown bench), and no per-switch figure is kept.
- **Ron rose at ff and 125 C (ratio 1.21 over the input range).** The bootstrap capacitor discharged through the same short PMOS devices during tracking. The longer devices cured it (ratio 1.10).
- **2.15 V drain-source on the gate-discharge cascode at the opening.** The lower device pulled the cascode node down faster than the gate followed. We widened the cascode and narrowed the lower device, which gives 2.02 V for about 0.1 ns at ss and 1.91 V at ff.
- **Ron readings scattered between 80 and 145 ohm in the sampler bench.** A 20 mV probe step sat at the default tolerance, and trapezoidal integration rang on alternate steps. The probe step is now 100 mV, with `reltol=1e-4` and gear integration.
- **Input kick at the opening (not fixed).** The bottom plate drags the input down by up to 76 mV through the input-side device as the gate discharges. It is mostly common mode and cancels in the differential samples (sampling error 0.005 LSB rms at worst).
- **Device voltages of 2.19 to 2.25 V in the switch at the three corners.** Once the sampler bench printed the largest bounded voltage of every device (VDS, VGS to either diffusion and the body junction), three cases stood out. At the start of tracking the bottom plate was released before the capacitor had charged the gate, and the floating plate pair fell 0.35 V below VSSA and pulled Xmpre with it. A 2 um long Xgna now keeps the plate grounded until the delayed edge. At the opening, Xmo1 sees about the input plus the boost minus VDDA plus its threshold, which a low-threshold Xmo1 and a 10 x 10 um capacitor (from 12 x 12) bring down to 2.04 V.
- **Switch device stress above 1.95 V (open).** What is left is a set of sub-nanosecond Miller kicks of 0.1 to 0.3 V in the switch's control logic at the SAMPLE edges (the delayed node goes to -0.45 V and to VDDA + 0.22 V), giving 2.05 to 2.12 V at the corners and 2.20 V at ff, 1.9 V, -40 C. The boosted path itself reads 1.96 to 2.06 V. Re-sizing the delay chain made it worse (2.19 and 2.37 V at fast_hot), so a change of topology is needed, such as a capacitor on the delay nodes. Seven attempts are recorded on signoff/pending.
- **Gate to body is not bounded.** A bootstrapped NMOS switch with its body on VSSA carries about 3 V from gate to body by design. The kit bounds VDS, VGS and VBS of its 1.8 V devices, so the stress figure takes those and leaves gate to body out.

## Capacitor DAC and power cell

- **Settling error of 0.14 LSB in the first settling run.** The operating point left the floating top plates near 0 V, so the C8 step forward-biased the hold switch's junction. The bench now starts the top plates at VCM with `.ic`, as the converter does after sampling.
- **Controller rail slower than the reset delay.** With a 60 um header the rail was current-limited and reached 2% of VDDD only after RSTN had risen. The header is now 160/0.25 um in 16 fingers, the gate pull-down 0.5 um wide, and the delay capacitor 350 fF (powercell bench with 200 pF and 9 kohm on the rail: reset delay 341, 509 and 798 ns at fast_hot, tt and slow_cold, rail within 2% after 42, 50 and 69 ns).
- **Model parameter error on a 0.42 x 20 um PMOS at ss.** The kit's model rejects that size, so the reset-delay PMOS is two 10 um devices in series.
- **Short PMOS leakage.** The kit's 0.15 um PMOS leaks about 0.24 uA/um at fast_hot, so every pull-up on VDDA or VDDD in the DAC gates and the power cell is 0.35 um long (about 28 pA/um).

## Core layout

- **Met1 area at the generator's gate contact.** The kit generator's lower gate contact left 0.067 um2 of met1 against the 0.083 um2 of m1.6 in both DRC decks. The devices are generated with the upper contact only.
- **Via spacing at the axis.** The gate vias of mirrored neighbours collided at the core's axis (m1.2, m2.2). The gate via now sits over the left side of each guard ring and the body via over the right side.
- **Magic's batch mode refused the first generated device** ("Box tool must be present") until a box was set before the first call.
- **Latch stalled on the first extraction.** With the comparator before the weak tail path, 10 to 20 fF of wiring on DP, DN, LP and LN took more charge than the 100 fF tail held, and LP and LN stopped near 1.25 V. The weak tail path of the present comparator finishes the regeneration.
- **Systematic offset from the channel order.** DP and DN first sat in neighbouring channel rows with different neighbours (11.20 and 11.75 fF), and both 0.1 LSB decisions failed on the extraction. They now run in the order DP LP LN DN between ground rows, with stubs of equal length, and differ by less than 0.05 fF (trip point 0.125 mV without mismatch).
- **Sampler post failed on the extracted core.** signoff renames a probe of an inner net of the flat extraction from v(xcore.xswp.gate) to v(xcore.xswp_gate). The stress measurement now compares names in the flat form.
- **Extracted comparator below the noise row with the single-row layout.** The wiring of the first layout, one row of devices under a shared channel, put about 10 fF on each integrating node against 3 fF of devices and lengthened the integration from 1.45 to 4.9 ns at tt. The noise read 0.289, 0.257 and 0.237 LSB at slow_cold, tt and fast_hot. Three versions of that layout read 0.247 to 0.257 LSB at tt, and seventeen sizings against its wiring were run on the extraction, for example:
  - a low-threshold input pair of the same size lowered the noise to 0.192 LSB at tt, because the pair current follows the EVAL ramp through the tail switch, so gm rose while gm/I did not fall
  - a 1 um EVAL pull-up levelled the corners at 0.287, 0.286 and 0.264 LSB
  - a narrow, long low-threshold pair (0.84/2 um), a 6 um tail switch, a 2 um pull-up and an 11 x 11 um tail capacitor gave 0.262, 0.338 and 0.410 LSB, because a faster EVAL ramp separates the corners again

  None of them reached 0.3 LSB at all three corners.
- **Fix: the comparator in two bands.** The comparator now sits below the switch row in two bands that face their own channel, with supplies, the pair's gates and sources and the output buffers reached through the far side of each band. DP went from 9.8 to 5.1 fF, LP from 17 to 10.9 fF and EVAL from 33 to 20 fF (pex netlist of `signoff run signoff/core.toml`). A first version mirrored band D onto band U, which needs some devices flipped so that the two long drain stubs of the quad do not meet. Those flips left DP and DN 0.1 fF apart in their coupling to EVAL, and the 0.1 LSB decision failed (trip point 1.6 mV at tt).
- **Mirror about the axis instead.** The two halves of the comparator are now mirror images about x = 0, with the quad in the two middle columns, the integrating and latch nodes between ground rows and stubs of equal reach for each pair. The first such version still missed the negative decision at slow_cold (trip point -0.375 mV). The pair's source track ran over the left output buffer only (BN to the source 0.49 fF, BP none), and the vertical supply strap sat at the right end. The source track is now drawn symmetric about the axis, both supply straps sit beyond the clock gate, and a 4 um gap keeps the clock gate away from the latch.
- **The high latch node at 2.02 V on the extraction at fast_hot.** At the reset edge the high latch node floats while LP, DP and DN rise beside it. With LP and LN in neighbouring rows it was kicked 0.12 V above VDDA. The rows now run LP DP DN LN, and the output nodes moved two rows away from the buffer's inner nodes (BP to OUTP from 1.97 to 1.32 fF). The largest device voltage is 2.01 V there, still above 1.95 V.
- **Sizing against the wiring of the two-band layout.** The extraction with the schematic's sizes read 0.295, 0.298 and 0.276 LSB at slow_cold, tt and fast_hot. Attempts, each on the extraction:
  - 0.84/1 um input pair: 0.322 LSB at tt and 0.317 at fast_hot
  - the same with low-threshold latch NMOS, which end the integration sooner: 0.314, 0.331 and 0.322 LSB, kept
  - a 0.84/1.2 or 0.84/1.5 um pair: 0.302 LSB at slow_cold, or 175 ns to resolve 0.1 LSB at tt; a 0.84/2 um pair did not resolve it at all
  - 0.5 um DP/DN reset devices, a 0.6 um EVAL pull-up, a 3 or 4 um tail switch or a 0.84/0.8 um pair: 0.302 to 0.316 LSB at slow_cold
  - a 5 x 5 um tail capacitor: 0.291 LSB at tt
  - the reset devices driven from a buffered EVAL or from a fast second NOR, so that they stop fighting the pair: 0.219 and 0.275 LSB at slow_cold, because the slow release of the resets is what keeps the corners together
  - a low-threshold input pair: the 0.1 LSB decision failed at slow_cold
  - 1.0 um LP/LN reset devices: 0.319 and 0.328 LSB at slow_cold and fast_hot, but 2.03 V of device stress; 2.5 um ones: 0.305 LSB at slow_cold

  The extracted comparator now meets the locked noise row (0.3 to 0.6 LSB) at all three corners, but not the window of the estimator budget (0.33 LSB at slow_cold and fast_hot), and its device stress reads 2.01 V at fast_hot. The converter's rows therefore still simulate the schematic core, where the new sizes read 0.425 to 0.482 LSB and 1.94 V, and 0.529 LSB at the ss, 1.7 V, 125 C crossing (`make crossings`), above the window but inside the locked row.

- **Window and reset kick, further attempts on the extraction.** Removing extracted capacitors one group at a time showed where the integration is lengthened: without the DP/DN wiring the noise reads 0.373, 0.344 and 0.345 LSB at tt, slow_cold and fast_hot, without the LP/LN wiring 0.351 LSB at tt, and without the EVAL wiring 0.370, 0.307 and 0.404 LSB (the slow EVAL ramp is what holds slow_cold up). Each of the following was run on the extraction:
  - an inner channel pitch of 1.0 or 1.3 um, or free rows between LP, DP, DN and LN: lower noise (0.323 to 0.327 LSB at tt), and the negative decision failed at slow_cold
  - an LP-LN equaliser PMOS on EVAL in band D: the kick was gone (1.94 V at fast_hot), but its channel charge cost 0.012 to 0.022 LSB, and its fingers near the clock gate moved the trip point to -0.375 mV, which failed the decision at slow_cold. An NMOS equaliser on CLKC did the same and left the PD-forced reset unclamped (2.03 V)
  - 0.8 or 0.5 um latch resets, 0.5 um resets on all four nodes, 1.0 um latch PMOS, 0.84 um latch NMOS, 1.0 um DP/DN resets, a 9 x 9 um tail capacitor: 0.310 to 0.326 LSB at slow_cold, and 2.04 to 2.06 V at fast_hot where the resets were narrow
  - a long NMOS (0.42/8 um, gate on VDDA) under the EVAL pull-downs with all four resets at 0.5 um: 0.361, 0.326 and 0.351 LSB and 1.97 V at fast_hot, the best seen. It was not kept, because it still misses both rows, costs a column and 17% more energy, and holds EVAL only through the long device in power-down, where each CLKC edge pulls EVAL 62 mV below VSSA

  The converter's rows now run on the extracted core, and comparator_window (0.314 and 0.322 LSB at slow_cold and fast_hot) and comparator_stress (2.01 V at fast_hot) stay open with these attempts.

## Controller

- **No RTL fault found by the logic bench.** The RTL met every check of its first run, so rtl/rumle_ctrl.sv was not changed. We checked that the bench can fail by planting slips in a copy of the RTL, for example a count that leaves out the sixteenth repeat, an error word added for the wrong bit, a swap one cycle late and a side that survives reset. Each one gave failures.
- **Outputs unknown for two flop delays after RSTN first falls (gate level).** RSTN clears the reset synchroniser, and its output then clears every other flop. With the kit's unit-delay flops, 59 output bits were still unknown when read exactly 2 ns after RSTN fell at power-up, and none 0.5 ns later. They are known once both flops have switched, and the power cell holds the outputs low in power-down, so this is not a fault. The reset test and the logic bench read the outputs 5 ns after RSTN falls.
- **Kit cell models in Icarus 13.** The gate-level netlist compiles against the kit's primitives.v and sky130_fd_sc_hd.v with `-DFUNCTIONAL -DUNIT_DELAY=#1` and no power pins. The unit delay is placed on the flops and latches only, so the combinational cells switch in zero time.

## Controller co-simulation

- **ngspice hung at the first step.** The d_cosim bridge to Icarus (ivlng, ngspice 45) maps a port wider than 32 bits wrongly: a 64-bit output word drove only two nodes, and a 59-bit one hung the run. The co-simulation wrapper splits the controller's pins into ports of 32 bits or fewer.
- **Controller outputs stayed unknown.** d_cosim sets an input that starts at 0 without an event, so the asynchronous reset never saw a falling edge. The wrapper drives a falling reset edge in the first picoseconds, as a rail that powers up with RSTN low would.
- **Power figure failed in the sine bench.** `linearize` runs every netlist `.meas` again on its own plot, and a `param` measure then fails. The power is measured in the control block before `linearize`, and the power-down bench uses a plain `.tran` with no control block.
- **The sequence slipped one cycle in the sine run at fast_hot (max error 2.09 LSB).** The clock's input bridge had two thresholds, and a time point inside the 0.2 ns edge made the controller's clock go 0 to x to 1, which Verilog counts as two rising edges. Every input bridge now has a single threshold at half the supply.
- **Icarus has no unpacked arrays as subroutine ports.** The controller testbench first passed the capacitor weights of a side to one function, and Icarus 13 refused it. Each side now has its own function.

## Model

- **Icarus 13 rejected the first model.** It has no associative arrays, no inout function arguments and no unpacked arrays as subroutine ports, and a `case` on a string compiles but fails in vvp ("%cmp/u operand width mismatch"). The model compares strings in if chains and keeps its random state in module variables.
- **The noise run saved no data.** A `save` list also limits what `.noise` keeps, so the noise vectors are saved by name, as in the comparator bench.
- **Inner nets of the extracted core are flat.** signoff does not rename probes in a command bench's own deck, so the model's noise run probes `v(xcore.xcmp_lp)`.
- **Sampling terms from 16 held samples.** A sine fit alone leans on the harmonics with 16 phases (0.06 LSB rms left on a synthetic cubic), so the phase is fitted together with the cubic.
- **Model run time.** A function call per half capacitor at every comparison took 11 s for 2064 conversions. Comparing bit vectors with the state at the opening takes 6 s and gives the same log.
- **The largest calibration error, 0.12 LSB, is on the same dies at every corner** (seeds 8, 17 and 18), so it comes from the die and not from the noise. Each test is resolved on single halves of C4 to C0 of the other side, and an up step uses the B half while a down step uses the A half, so averaging over the dither keeps half of each B-minus-A difference. Noise-free readings of seed 17's C8 pairs give 0.41 LSB against a true 0.26 LSB, and the 16 noisy pairs add 0.07 LSB.
- **A pair also carries the ratio of the two sides' totals.** With 9 units between the sides, a planted error read 1.540 against 1.500 LSB. At 3% unit sigma this is about 0.1% of a reading.
- **R1 at 0.60 LSB misses (59.7 dB, `make records`).** With the table fixed at 0.33 LSB, the estimate error grows with the noise. A noise of 0.30 LSB also gives a little less than 0.33 LSB (64.8 against 65.2 dB), because the repeats agree more often and the estimate clips at +/-0.81 LSB.
- **The first R10 record kept the drawn offsets.** Only 17 of 20 dies saturated, because offsets of -4.2 to -5.8 LSB pulled the 21 LSB input back inside the search range on the other three. The record now runs with no offset, and all 20 dies report saturation.

## Agreement with the model

- **The first read rejected every conversion.** Crossings taken from the 5 ns grid of `linearize` are off by up to 1.25 ns, so a switch opening could fall just before the clock edge that caused it. The agree bench now takes the nearest edge within 5 ns, and reads every level 10 ns before an edge, where the grid holds only settled points.
- **Input steps inside a hold.** The 3 fF coupling from each input to its top plate moves the residue by about 3.2e-4 of an input step, 0.08 LSB for a 255 LSB step. The power cell's reset delay (0.34 to 0.80 us) moves the first conversion by several cycles between corners, so fixed step times land in different cycles at each corner. The agree bench finds the delay first with a short run of the power cell, steps each input in cycle 2 of its own conversion, and fails if the input moves between three cycles before the opening and the result.

## Repeats and memory

- **Repeats of a residue near the threshold disagreed in noise-free runs.** The input couples to the held top plates through the core's wiring (3.0 fF from VINP to TOPP and from VINN to TOPN), so the top-plate difference follows the input difference after the opening by 257, 312 and 380 ppm at slow_cold, tt and fast_hot (a scratch sine conversion at slow_cold, the convert bench's feedthrough_ppm at tt and fast_hot). Over the repeats of the test sine that is up to 0.17 LSB at tt and 0.21 LSB at fast_hot. The model carries it as the input's change since the opening times the coupling over the side's total capacitance at every comparison, with the coupling from its hold run (3.0 fF at every corner).
- **No memory in the comparator or the SR latch.** Ramped up and down in 20 uV steps, the trip points agree to 0.01 mV at every corner and in 8 mismatch samples, and a 1 uV ramp both ways at slow_cold found the same trip. With a still input, the top plates move 0.0004 LSB or less over the sixteen repeats (agree bench and convert bench). The own rows comparator_memory and repeat_drift hold both under 0.02 LSB.
- **Decisions settle well before the registering edge.** At slow_cold, Q settles 21 to 26 ns after the falling CLKC edge for inputs 1 to 15 uV from the trip, against a low phase of 70.3 ns at 55% duty.
- **Some repeats disagree only because of the simulator's tolerance.** With a 5 ns step and the default reltol, a moving input made one repeat decide against a residue 0.06 LSB past the trip in a two-conversion scratch run. reltol=1e-4 or a 0.1 ns maximum step cured it at twice the run time, so the counts between 1 and 15 in the sine run overstate the band. The sine bench keeps the default tolerance, because the stricter one would put it near 40 minutes.
- **The convert bench's input steps fall inside the previous conversion.** Each input changes ten cycles before the earliest start of its conversion, which lands in the repeats at tt and fast_hot and just before the first repeat at slow_cold. The step moves that residue by the feedthrough, up to 0.1 LSB for a 255 LSB step, which the convert bench's drift figure shows and then removes by a fit (drift_rest_lsb). The agree bench finds the reset delay first and steps each input in cycle 2 of its own conversion.
- **ngspice stopped with "timestep too small" at the last point of a 2.7 or 2.75 us run** in the offset bench's fine ramps. They now end at 2.6 us.
- **The test swap dips the top plate.** The C8 pull-down is faster than the pull-ups of the lower caps, so the top plate of the side under test drops by 0.87 V for about 2 ns and reaches 0.03 V at slow_cold (settling bench, swap_low_v). The swap error at the first comparison is below 1e-6 LSB.

## Repeats per burst

The model sets REP from its stimulus (`repeats 0`, `8`, `16` or `48`) while RSTN is held low, as it sets TEST_EN, and every wait follows the 16 + R cycles of a conversion. The model bench calibrates each die once by the tester's procedure at sixteen repeats, so model_calibration is judged there, and then converts the sine at every count with the same words. The sixteen-repeat records are unchanged (1024 conversions at the test sine and 1024 at the nearest prime cycle count). Every other count converts one record of 1024 conversions at the prime cycle count nearest the test sine at its own rate.

| repeats | REP | rate (kS/s) | sine (kHz) | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| none | 1 | 400 | 94.14 | 55.69 | 56.65 | 54.55 |
| 8 | 2 | 266.7 | 93.49 | 62.10 | 62.04 | 61.02 |
| 16 | 0 | 200 | 93.75 | 64.33 | 64.41 | 62.17 |
| 48 | 3 | 100 | 94.04 | 66.77 | 66.66 | 63.47 |

The figures are model SNDR in dB, the median of 20 dies, from `signoff sim signoff/rumle.toml model --corner CORNER` with three model processes (about 3 minutes a corner with the three corners side by side), with the comparator noise of 0.410, 0.338 and 0.523 LSB. The lowest die at 48 repeats reads 65.60 dB at tt. With the comparator noise forced to 0.40 LSB at tt (`make records`, noise_040), none reads 55.79, 8 reads 62.18 and 48 reads 66.91 dB, so the 48-repeat row is the first to go as the noise rises (R29).

- **The test sine lies above the Nyquist frequency at 48 repeats.** The SNDR fit refuses a frequency above half the rate, so the 48-repeat record is undersampled: 94.04 kHz, which is 61 cycles of its 5.96 kHz alias in 1024 conversions, and the fit is made at the alias. For three dies a record at 45.6 kHz, below the Nyquist frequency, read within 0.7 dB of it either way.
- **48 repeats lay 1.3 dB under the behavioural SAR (68.2 against 69.5 dB) with the comparator of 0.33 LSB.** The loss is the capacitor mismatch that test mode leaves. With the true error words (rounded to 1/16 LSB), seeds 1, 9 and 11 read 68.8, 67.0 and 67.7 dB, and with no mismatch at all 69.6, 69.0 and 69.6 dB. C3 to C0 and the dummy are not calibrated (R26), and the rounding of the words adds to it. The input's feedthrough and the sampling terms take up to 0.8 dB more.
- **Without repeats a conversion has no repeat to log.** The model's log then gives the tenth decision's top-plate difference in both of its top-plate columns.
- **The analog model kept 32 comparisons a conversion.** A 48-repeat conversion makes 58, which the harness would have rejected, so it keeps 64.
- **Icarus 13 has no `inside` expression.** The stimulus reader compares the count with each setting in turn.
- **Test mode without repeats reads whole search levels.** Each test result is then 16 s - 248, so only the dither (0.25 LSB between pairs) and the comparator noise resolve a capacitor's error. Five dies at tt calibrated at each count gave worst word errors of 0.14 to 0.19 LSB without repeats, against 0.03 to 0.09 LSB at 8, 16 and 48.
- **A tester log solved at the wrong count gives wrong words without an error.** The log now names its count on its first line (`repeats R`), and the solver fails on a test result that the table of that count cannot give. Without repeats every result is 8 modulo 16, so a sixteen-repeat log read as one without repeats fails at its first pair.

## Repeat counts on the transistors

The convert decks share one body (bench/convert.inc), which takes the repeat count and sets REP, the conversion length of 16 + R cycles, the input steps and the length of the run from it. The convert bench runs sixteen repeats at every corner, and convert_none, convert_8 and convert_48 run the other counts at tt. Each deck converts the same six DC inputs, the first right after power-down release, on the extracted core with the DAC, SR latch and power cell as schematics and the controller RTL in Icarus. The post fails unless it finds exactly six conversions of 16 + R cycles, each with 10 + R comparator clock edges.

| repeats | rate (kS/s) | DC inputs (LSB) | first conversion (LSB) | analog power (uW) | energy (pJ) |
|---|---|---|---|---|---|
| none | 400 | 0.483 | 0.319 | 7.25 | 18.1 |
| 8 | 266.7 | 0.674 | 0.149 | 5.75 | 21.6 |
| 16 | 200 | 0.674 | 0.149 | 4.98 | 24.9 |
| 48 | 100 | 0.674 | 0.149 | 3.82 | 38.2 |

The figures are from `signoff run signoff/rumle.toml` (the convert_none, convert_8, convert and convert_48 benches at tt). The analog power is that of VDDA and VREF over the five whole conversions after the first, integrated on the simulator's own time points from 3.25 cycles after the first DRDY edge, in a sampling phase where neither the DAC nor the comparator switches. At sixteen repeats it reads 4.98 uW against the sine bench's 4.97 uW. Each repeat costs about 0.42 pJ, one comparator decision.

- **Fixed step times do not carry over to other lengths.** The convert bench changes each input ten cycles before its conversion would start with the shortest reset delay. The conversions start 5.2 cycles after release at tt, so the steps land 16.8 cycles into the conversion before, in its repeats, where the bench measures the feedthrough (see Repeats and memory). The same rule would put the step 0.8 cycles into the conversion before at 16 cycles, which would then sample the next input, and into the decisions at 24 cycles. The other counts therefore step each input in cycle 2 of its own conversion, 3.2 cycles (500 ns) before the switch opens. Their post fails if an input moves between two cycles before its opening and its result. The sixteen-repeat bench keeps its steps, and its figures are unchanged.
- **8 and 48 repeats give the same six codes as 16.** The residues of the six inputs lie far enough from the trip point that every repeat agrees, and each count's table gives the same bound of 13/16 LSB there. These benches therefore check the sequence, the DAC and the comparator at each length, while the inner table entries are covered by the logic bench and the model.
- **The runs stop 12 cycles after the sixth conversion would end with no reset delay.** The convert bench ran 36 us before, 3.2 us past its sixth result at tt. It now stops at 33.9 us, which still leaves the power window 2.5 cycles at slow_cold, where the reset delay is longest (dc_err_lsb 0.725 and wake_err_lsb 0.086 there, as before).
- **DAC settling with 8 ns for the controller (R28).** The settling bench now starts the C8 steps and the test swap 8 ns after the CLK edge, and reads them at the same falling edge at 45% duty. At slow_cold err_lsb stays at 4.27e-5 LSB (`signoff sim -j 1 --samples 0 signoff/rumle.toml settling --corner slow_cold`, 162 s). The worst read is a remainder of 0.1 uV after the C8 half steps down, which is the same with the steps at the edge, so it is not a settling tail. The up step went from 1.9e-6 to 1.2e-5 LSB and the swap read in cycle 7 from 1.8e-6 to 1.6e-5 LSB.

## Controller flow

The controller goes through the stock flow on sky130hd with `make build` (scripts/flow.sh, settings in flow/config.mk, constraints in flow/constraint.sdc), and the flow bench judges the routed database one corner at a time.

- **The first slow corner was not the slowest.** The flow first repaired against ss at 100 C and 1.6 V. Timed at ss, -40 C and 1.6 V, the same routed design had 0.20 ns of setup slack on the DAC lines instead of 0.72 ns, because the cells are slower cold at that supply. The flow's slow corner is now the cold library, which also covers the locked slow_cold corner.
- **The power report read 249 uW from 107 annotated pins.** OpenSTA takes a VCD's activity per instance pin, so a dump of the top-level nets alone annotated only the ports, and the other 3446 pins kept the default activity. The activity testbench now dumps every level, and the flow bench fails unless every pin is annotated. The flow bench then reads 64 uW.
- **The routed netlist lists its ports scalars first.** OpenROAD writes the scalar ports before the buses, so the power-down bench's positional instance would have tied outputs to ground. rumle/gates.py now takes the RTL's port order (`--ports`) and fails if it does not name the module's ports exactly.
- **SAMPLE read unknown right after DRDY at gate level.** The kit's flops switch after a unit delay, and the activity testbench read SAMPLE in the same nanosecond. It is now read half a cycle later.
- **No gating check on CLKC in the ungated controller.** CLKC was made by a nand2b with CLK on its inverted input, which OpenSTA does not infer as a clock gate, so the timer did not check that `comparing` changed only while CLK was high, and it was read by hand. CLKC now comes from an integrated clock gate, whose enable the timer checks (Clock gating below).
- **The DAC lines had the least setup slack (0.22 ns at the slow corner) with a 4 ns budget.** The flow buffers every port with clkdlybuf4s15_1, which took 1.2 ns of it, beside 1.0 ns of clock tree and 1.4 ns from clock to output of the flop. The budget is now 8 ns of the DAC's settling time, which the settling bench holds at slow_cold.
- **The power figure has no glitch power.** The kit's models put the unit delay on the flops alone, so every combinational cell settles in zero time and the output sum's adders switch at most once per edge.

## Clock gating

Each register group of the controller takes its clock through an integrated clock gate, the kit's sky130_fd_sc_hd__dlclkp under synthesis and a latch with an AND gate in simulation. The cycle counter and the reset synchroniser are the only flops on the free-running clock. A gate is enabled in every cycle in which a flop of its group takes a new value.

| group | flops | gate | enabled |
|---|---|---|---|
| cycle counter, reset synchroniser | 8 | none | every edge |
| CONVERTING, COMPARING, last cycle, DRDY | 4 | dlclkp_1 | when any of the four changes |
| AP, BN, side under test | 21 | dlclkp_2 | output edge, end of cycle 0 in test mode, swap, decision with Q = 1 |
| AN, BP | 20 | dlclkp_2 | output edge, end of cycle 0 in test mode, swap, decision with Q = 0 |
| count of ones | 6 | dlclkp_1 | repeat with Q = 1, output edge while the count is not zero |
| DOUT, OVR, TPH | 16 | dlclkp_2 | output edge |

CLKC is the inverted output of a dlclkp_1 on the inverted clock, enabled by COMPARING. Its latch is open while CLK is high, so CLKC falls with CLK in the comparison cycles only, and the timer checks COMPARING at the gate. The NAND that inverts it also takes RUN, so CLKC rises at once when PD is asserted.

The code register is gone. Each decision leaves its step on the DAC lines, so the output sum reads the code back from them and takes the last repeat, or the tenth decision with no repeats, live at the output edge. The sum's operands are zero outside the last cycle, so its adders switch twice a conversion.

The logic testbench runs the gated controller in lockstep with the ungated one (model/rumle_ctrl_reference.sv) at every REP setting, in both modes. Each count's plan has the model conversions against the ideal SAR, forced codes and counts with D = 0 and 1023, power-down in each of the 64 cycles after a result, and test mode with forced results at every count. REP takes another setting in every power-down before it is set for the release. Every output is compared with the reference 1 ns before each CLK edge and 5 ns after RSTN falls, and the first difference since the last lockstep check is printed with its edge, cycle and signal and fails that check. `signoff sim signoff/rumle.toml logic --corner tt` makes 25921 checks on the RTL and on the routed netlist with no failure and finds no unknown output bit after reset in either. The planted enable slip (ctrl_enable_slip) fails 180 checks and the sixteenth-repeat fault 2129, both on the RTL of a patched copy.

The routed controller at tt (flow bench, one conversion's activity through the routed netlist, `signoff sim signoff/rumle.toml flow --corner tt`):

| repeats | power (uW) |
|---|---|
| none | 23.29 |
| 8 | 20.83 |
| 16 | 18.27 |
| 48 | 14.53 |

The ungated controller read 64.2 uW at sixteen repeats. Of the 18.27 uW, the counter and the synchroniser take 2.71, the clock tree 1.64, the six gates with their gated nets 2.01, the DAC flops 2.37 and the other gated flops 0.91. The port buffers take 2.41, of which 0.86 is CLKC charging its 50 fF load 26 times a conversion, and the logic 6.22. The same run has no DRC or antenna violation, 2.410 and 0.335 ns of setup and hold slack at the slow library and 6.271 and 0.175 ns at the fast one.

- **Slang refused keywords as names.** An instance named `cell` and generate blocks named `strong` and `weak` stopped the flow's elaboration. Icarus never saw them, because they sit under SYNTHESIS. They are now `gate`, `double_drive` and `single_drive`.
- **CLKC stayed low in power-down (trial on a copy).** With the gate's output only inverted, PD asserted in a low phase of a comparison left the latch holding COMPARING, so CLKC stayed low until the next rising edge while the ungated CLKC rose at once. The logic testbench failed 212 checks. RUN now enters the NAND.
- **A clkbuf_16 tree on every gated net.** The first gated controller drew 43.0 uW at tt (flow bench on its routed netlist, sixteen repeats). CTS had built a tree for CLK and one for each gate's output, with three delay buffers that matched the gates' latency and two dummy loads. Its 27 buffers, 25 of them clkbuf_16, took 18.9 uW. With clkbuf_1 and clkbuf_2 only, no latency buffers and no dummy loads it drew 27.3 uW.
- **Timing-driven placement rebuffered about 80 nets.** Global placement read a worst slack of -112.9 ns, the arrival time of Q (CLKC's fall at 85.9 ns plus 27 ns), while STA of the same placement reads +4.85 ns. Its buf_4 rebuffering took 3.4 uW. The ungated flow had read the same slack and kept 67 such buffers. Timing-driven placement is off, and the core is filled to 50% (40% before), which shortens the clock wiring.
- **Comparisons with the counter became adders.** The flow maps every `<`, `>=` and subtraction to half and full adders before ABC, so `cycle >= 5`, `cycle < 16` and the bit index `15 - cycle` kept about 1.4 uW of half adders switching every cycle. The decided bit is now a one-hot slot decoded by equality, the status flags set at one cycle and clear at the last, and decisions and repeats test `cycle[5:4]`.
- **The count adder followed Q.** `ones + q` sat ahead of the zeroed operands, so it and its fanout switched at each comparison. The operands are now zeroed ahead of it. With this and the two fixes above the controller drew 22.4 uW.
- **Q reached the next state of all 40 DAC flops.** Each comparison then switched logic in front of every DAC flop, though only the group that the decision steps is clocked. Q now reaches the DAC groups only through their gates' enables, which saved 1.2 uW (placement estimate).
- **A tree on each gated net, then too much slew.** CTS put three clkbuf on each gated net. Built for CLK alone (`-clk_nets clk`), the tree leaves each gate to drive its group, which saved 0.8 uW (placement estimate), but a DAC group's 21 flops then gave 1.58 ns of slew at the slow library against the 1.5 ns limit. The DAC and output groups take dlclkp_2.
- **The output sum was 17 bits wide throughout.** It is now as wide as its range, which saved 0.7 uW, and ABC's area script 0.4 uW more (placement estimates). With the last four fixes the routed controller drew 18.85 uW, and 18.27 uW once the DAC and output groups took dlclkp_2.

# RUMLE datasheet

RUMLE converts a differential input of up to 2 VREF alpha peak-to-peak (about 2.36 Vpp at the typical corner) at 200 kS/s from a 6.4 MHz clock. Each conversion takes 32 clock cycles: six of sampling, ten decisions, and sixteen repeated comparisons of the residue. DOUT is a 14-bit word in 1/16 LSB, where 1 LSB is 2.34375 mV at the input.

The core (both bootstrapped switches and the comparator) is drawn by `layout/rumle_core.py`, passes DRC and LVS in `signoff run signoff/core.toml`, and is simulated as its extraction (devices and wiring capacitance) in every converter bench. The DAC, SR latch and power cell are not drawn and are simulated from their schematics with junction areas and estimated wire loads, and the controller RTL is co-simulated in Icarus through d_cosim. The real-number model runs the same controller RTL in Icarus and takes its parameters from block runs on the extracted core at each corner. The run that gave each figure is named beside it, and a "sim" run is `signoff sim signoff/rumle.toml BENCH --corner ...`.

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | in | input, 0.9 V common mode, 500 ohm source or less |
| VREF | in | 1.2 V DAC reference |
| VDDA, VSSA, VDDD, VSSD | supply | 1.7 to 1.9 V |
| CLK | in | 6.4 MHz, 45 to 55% duty |
| PD | in | high powers down; asynchronous assert, synchronous release |
| TEST_EN, CAP_SEL[2:0] | in | test mode and capacitor select (0 to 4 select C8 to C4, 5 to 7 none), changed only in power-down |
| ERR9..ERR5[7:0] | in | bit errors of C8 to C4, signed, 1/16 LSB |
| DOUT[13:0] | out | normal mode: 16 D + 8 - T(n) plus the error words of the bits that are set, saturated to 0 and 16383. Test mode: the signed result below |
| DRDY | out | high for one cycle when DOUT is new |
| OVR | out | set when DOUT clips, or when D is 0 or 1023 and every repeat agreed with the last decision. In test mode, set when the search ended at either limit with every repeat agreeing |
| TPH | out | side of a test result, 0 for the P side and 1 for the N side; low in normal mode |

DOUT, DRDY, OVR and TPH are held low in power-down.

## Timing

| cycles | action |
|---|---|
| 0 to 5 | SAMPLE high, DAC in reset. The switch opens at the rising edge that starts cycle 6. |
| 6 to 15 | ten decisions. The comparator evaluates while CLK is low, and at the next rising edge the decision is registered and the DAC switched. |
| 16 | one dummy unit moves on the higher side (half an LSB). |
| 16 to 31 | sixteen repeats of the residue. The ones are counted. |
| next 0 | DOUT registered, DRDY high for one cycle. |

At PD release the controller rail comes up first, RSTN rises after the reset delay below, and two flip-flops on CLK then start the first conversion at cycle 0. The powercell bench loads the rail with 200 pF and 9 kohm (about 0.2 mA, the running controller).

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| reset delay, PD falling to RSTN rising (ns) | 509 | 798 | 341 | powercell bench |
| rail within 2% of VDDD (ns) | 50 | 69 | 42 | powercell bench |
| margin of the rail before RSTN (ns) | 459 | 729 | 299 | powercell bench (own row rail_before_reset) |

## Test mode

Test mode measures the errors of C8 to C4 so that the tester can write them into ERR9 to ERR5. With TEST_EN high, every conversion tests the capacitor that CAP_SEL selects on one side, and the side alternates from one conversion to the next, starting with the P side after power-down release.

| cycles | action |
|---|---|
| 0 to 5 | SAMPLE high. On the side under test the selected capacitor has both halves at VREF, and every lower capacitor and the dummy have both halves at 0. Higher capacitors and the other side are in the reset state. |
| 6 | The switch opens. |
| 7 | The side under test swaps: the selected capacitor goes to 0 and the lower capacitors and the dummy go to VREF. |
| 7 to 10 | Idle, while the 512-unit step settles. |
| 11 to 15 | A 5-bit search on single halves of C4 to C0 of the other side, in steps of 8, 4, 2, 1 and 0.5 LSB. |
| 16 to 31 | Sixteen repeats of the residue, counted as in normal mode. |

The result is DOUT = 16 s - 248 - T(n) as a 14-bit two's complement number, where s is the 5-bit search code. It is the top-plate difference after the swap in 1/16 LSB, within +/-16 LSB, and holds the input, the comparator offset and the test charge. Error words are not added in test mode.

A pair is a P-side test followed by an N-side test at the same input. The N-side result minus the P-side result is twice the error of the selected capacitor plus the errors of the capacitors above it, so the errors follow from C8 down by the halving recursion of "Statistical estimator for simultaneous noise and mismatch suppression in SAR ADC" (Banerjee and Sanyal), section "Estimation of capacitor mismatch and noise", equation 6. An error word is the capacitor's deviation from its nominal share of its own side's array, summed over both sides, in 1/16 LSB, and is positive for a capacitor above its share. A scale error common to every unit is a gain error, which test mode cannot see and the converter does not need.

The tester's procedure is `rumle/tester.py`:

- Convert a zero input 16 times in normal mode with the error words at 0, and take the mean output as the offset.
- In test mode, hold the input at minus that offset and step a shared dither over 4 LSB from one pair to the next, 16 pairs for each of C8 to C4.
- Reject a pair whose search ended at a limit with every repeat agreeing (OVR set). If every pair of a capacitor is rejected, the input is off centre, and the tester reports it instead of writing words.
- Average the pair differences, solve the errors from C8 down, and round them to 8-bit words.

The centring keeps the comparator offset out of the +/-16 LSB search range, which then holds only the capacitor errors, the centring remainder and the dither.

## Performance

Every figure is from the extracted core.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| gain, output LSB over input LSB (1/alpha) | 1.0158 | 1.0137 | 1.0211 | convert bench |
| DC inputs from the best-fit line (LSB) | 0.76 | 0.73 | 0.42 | convert bench |
| first conversion after release, from that line (LSB) | 0.51 | 0.09 | 0.32 | convert bench |
| DC inputs, worst of 6 mismatch samples (LSB) | 1.15 | | | convert bench |
| sine, largest error from the best-fit sine (LSB) | 0.69 | 0.83 | 0.85 | sine bench |
| sine, rms error from the best-fit sine (LSB) | 0.44 | 0.50 | 0.47 | sine bench |
| sampling error of the held sine (LSB rms) | 0.0063 | 0.0043 | 0.0039 | sampler bench |
| the same, worst of 8 mismatch samples (LSB rms) | 0.0073 | | | sampler bench |
| switch on-resistance over 0.3 to 1.5 V (ohm) | 103 to 113 | 95 to 106 | 116 to 127 | sampler bench |
| largest device voltage in the core, sampler transient (V) | 1.99 | 1.94 | 2.04 | sampler bench (own row switch_stress, not met) |
| comparator noise (LSB rms, estimate from .noise) | 0.331 | 0.314 | 0.322 | comparator bench (own row comparator_window not met at slow_cold and fast_hot) |
| comparator decision on 0.1 LSB (ns) | 13.9 | 20.6 | 15.1 | comparator bench |
| comparator energy per decision, core's VDDA (fJ) | 426 | 312 | 886 | comparator bench |
| largest device voltage in the comparator (V) | 1.91 | 1.82 | 2.01 | comparator bench (own row comparator_stress, not met at fast_hot) |
| comparator trip point without mismatch (mV) | -0.12 | -0.20 | -0.02 | offset bench, core run (own row layout_offset) |
| comparator hysteresis, up-ramp minus down-ramp trip point (mV) | 0.01 | 0 | 0.01 | offset bench (own row comparator_memory) |
| comparator offset sigma, 8 mismatch samples (mV) | 9.5 | | | offset bench |
| input feedthrough onto the held top plates (ppm of the input change) | 312 | | 380 | convert bench |
| top-plate drift over the repeats, feedthrough removed (LSB) | 0.0003 | 0.0004 | 0.0007 | convert bench (own row repeat_drift) |
| DAC error at the first comparison after the test swap (LSB) | | 1.9e-7 | | settling bench |
| analog power at 200 kS/s, VDDA + VREF (uW) | 4.93 | 4.82 | 6.83 | sine bench |
| power-down current, VDDA + VDDD + VREF (uA) | 0.002 | 0.002 | 0.043 | powerdown bench |

Every figure of this table is from `signoff run signoff/rumle.toml` in a clean-clone CI run, except the trip point, which is from `signoff run signoff/core.toml` (the "core run"). The offset samples at tt read 4.51, -9.18, -1.14, -11.74, 8.15, 13.65, -11.31 and -5.08 mV (mean -1.5 mV), with a hysteresis of 0 or 0.01 mV each. The convert bench reads the feedthrough only where one of its input steps falls in the repeats, which is not the case at slow_cold. At ff, 1.9 V and -40 C the comparator reads 0.290 LSB of noise and 2.02 V of device stress (comparator bench, own rows comparator_noise_ff_cold and comparator_stress_ff_cold, both open).

### Core layout

The core measures 281.9 x 67.1 um (18913 um2) and adds 581 fF of wiring in all. TOPP and TOPN carry 22 fF each, the integrating nodes DP and DN 5.1 fF each, the latch nodes 11 fF each and EVAL 20 fF (pex netlist of the core run).

The switches sit in one row under a shared channel, mirrored about the core's axis. The comparator hangs below them in two bands of devices that face their own channel. Its halves are mirror images about the same axis, with the input pair as a cross-coupled quad in the middle columns and the clock gate at the left end. The integrating and latch nodes run in the order LP DP DN LN between ground rows, and the stubs of each pair reach equally far, so that DP and DN see the same wiring.

![core layout](core_layout.png)

## Model

The real-number model (`model/rumle_analog_model.sv`) samples the input with the sampler's nonlinearity and kT/C, moves each top plate by charge conservation over 1024 unit capacitors a side, each drawn with 3% sigma per die, adds the input's feedthrough onto the held plates, and compares with Gaussian noise on every comparison and an offset drawn per die. The controller is the RTL of the converter. `python3 -m rumle.model` (the model bench) first runs three block decks on the extracted core at the corner: the comparator's noise as the comparator bench estimates it, an .ac of the core and both DACs in hold for the capacitances and the feedthrough, and 16 held samples of the test sine for the sampling terms. The comparator offset sigma is the offset bench's 9.5 mV, because a mismatch run takes a bench of its own.

Each of 20 dies then goes through the tester's procedure, and converts 1024 samples of the 2.0 Vpp sine at 93.75 kHz from a start phase drawn per die, with its solved error words. The SNDR is taken by a sine fit. 93.75 kHz visits only 32 phases at 200 kS/s, so the SNDR is also given for 479 cycles in 1024 conversions.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| SNDR after calibration, median of 20 dies (dB) | 65.17 | 65.01 | 65.24 | model bench (row model_sndr) |
| the same, lowest die (dB) | 63.98 | 63.93 | 64.46 | model bench |
| the same at 479 cycles in 1024 conversions, median (dB) | 65.20 | 65.05 | 65.20 | model bench |
| largest error of a recovered word over 20 dies (LSB) | 0.120 | 0.120 | 0.120 | model bench (row model_calibration) |
| dies whose calibration saturated | 0 | 0 | 0 | model bench (own row model_saturated) |
| comparator noise (LSB rms) | 0.331 | 0.314 | 0.322 | model bench, noise run |
| attenuation alpha | 0.9839 | 0.9867 | 0.9803 | model bench, hold run |
| unit capacitor (fF) | 9.25 | 11.24 | 7.52 | model bench, hold run |
| fixed top-plate capacitance of a side (fF) | 154.7 | 155.6 | 154.3 | model bench, hold run |
| input feedthrough capacitance (fF) | 3.01 | 3.00 | 3.02 | model bench, hold run |
| sampling terms a2 (1/V) and a3 (1/V2) | 3.0e-6, -6.4e-5 | 1.9e-6, -4.3e-5 | 3.1e-6, -2.3e-5 | model bench, sampling run |
| model against transistors, six DC inputs (LSB) | 0.021 | 0.058 | 0.058 | agree bench (row model_agreement) |
| model against transistors, C8 and C4 test pairs (LSB) | 0.005 | 0.004 | 0.009 | agree bench (own row test_agreement) |

The largest calibration error is the same at every corner, because it belongs to the same dies (seeds 8, 17 and 18). The search of a test moves B halves up and A halves down, and their difference is only partly averaged by the dither. The agree bench converts six DC inputs and a C8 and a C4 test pair on the transistors and with the model without noise, each input chosen from the model's gain at the corner to lie midway between two decision levels, and compares code plus the residue read on TOPP and TOPN, adding any part of the transistor residue beyond 0.5 LSB.

The records below are from one run of `make records` (the benches of `bench/records.toml`, 20 dies each). The target fails on the record at 0.60 LSB, which misses 61 dB, and that failure is kept as a result.

| record | result |
|---|---|
| comparator noise forced to 0.30, 0.40, 0.52 and 0.60 LSB at tt, table fixed | SNDR 64.85, 64.32, 61.50 and 59.75 dB, largest word error 0.120, 0.120, 0.156 and 0.175 LSB |
| slow_cold with the noise forced to 0.30 LSB | largest word error 0.120 LSB |
| every die's offset at +4 sigma (38 mV), tt | largest word error 0.126 LSB, no die saturated, SNDR 65.19 dB |
| test input of 21 LSB without centring and without offset, tt | 20 of 20 dies reported saturated; uncalibrated SNDR 62.15 dB median |

## Notes

- The residue estimate is read from a 17-entry table generated by `rumle/table.py` for 0.33 LSB of comparator noise at the comparator (0.34 code LSB with alpha 0.97), the extracted comparator's figure at tt, bounded to 0.8 LSB. Transistor runs are noise-free, yet in the sine run the sixteen repeats of a residue close to the threshold do not all agree. The input couples about 3 fF onto each held top plate, so the residue follows 312 ppm (tt) of the input's change after the opening, up to 0.2 LSB over the sine's repeats, and part of the rest is the simulator's tolerance. The comparator shows no memory (hysteresis 0.01 mV or less), and the model carries the feedthrough. The design notes give the runs.
- The gain is 1/alpha: the top plate is attenuated by its parasitics, so the DAC steps are alpha times their nominal size and a code LSB at the input is alpha times 2.34375 mV.
- DAC settling at slow_cold with 45% clock duty: the C8 halves stepping down and up leave 4.3e-5 and 2.0e-6 LSB on the top plates at the comparator's clock edge (settling bench, sim at slow_cold).
- The device voltage figures take VDS, VGS to either diffusion and the body junction, which the kit bounds at 1.95 V for its 1.8 V devices. Gate to body is left out, because a bootstrapped NMOS switch carries about 3 V there by design.
- The extracted comparator meets the locked noise row (0.3 to 0.6 LSB) at all three corners but not the 0.33 LSB floor of the window at slow_cold and fast_hot. Its wiring (5 fF on each integrating node against about 3 fF of devices, 11 fF on each latch node, 20 fF on EVAL) lengthens the integration from 1.5 to 3.6 ns at tt, which lowers the noise. The schematic read 0.43 to 0.48 LSB. The comparator's largest device voltage is 2.01 V at fast_hot, where the high latch node is kicked above VDDA at the reset edge. The attempts on both are in the design notes.
- The comparator's offset is not trimmed. Test mode does not need a bound on it, because the tester centres the test input on the offset that it measures. The own row comparator_offset holds sigma at 15 mV or less, which keeps six sigma inside the 94 mV between the largest DC test input and the end of the code range.

## Crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no locked corner covers, from `bench/crossings.toml`, outside CI, with the extracted core. The table below is from one run of that target before the offset bench gained its down ramp and 20 uV step and the settling bench its test swap, so its trip points are on the earlier 0.25 mV grid. It has not been run again since.

| crossing | process, supply, temperature, R and C | switch stress (V) | sampling (LSB rms) | Ron (ohm) | noise (LSB) | decision (ns) | trip point (mV) | settling (LSB) | reset delay (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.7 V, 125 C | 1.860 | 0.0056 | 163 to 187 | 0.360 | 18.1 | -0.125 | 4.3e-5 | 736 |
| ff_hot_low | ff, 1.7 V, 125 C | 1.840 | 0.0056 | 127 to 141 | 0.335 | 14.6 | -0.125 | 4.3e-5 | 514 |
| ff_cold | ff, 1.9 V, -40 C | 2.106 | 0.0037 | 72 to 76 | 0.292 | 10.9 | -0.125 | 4.3e-5 | 348 |
| ss_cold_rc_low | ss, 1.7 V, -40 C, R and C low | 1.935 | 0.0067 | 98 to 111 | 0.314 | 20.9 | -0.125 | 8.5e-5 | 633 |
| ff_hot_rc_high | ff, 1.9 V, 125 C, R and C high | 2.044 | 0.0036 | 113 to 123 | 0.327 | 14.4 | -0.125 | 4.3e-5 | 431 |

The extracted comparator's noise lies inside the locked 0.3 to 0.6 LSB at four crossings and reads 0.292 LSB at ff, 1.9 V, -40 C, which the own row comparator_noise_ff_cold holds open. It misses the 0.33 LSB floor of the window at both passives crossings (0.314 and 0.327 LSB) and at ff, 1.9 V, -40 C, as it does at slow_cold and fast_hot. The switch's device stress misses 1.95 V at two crossings (2.106 and 2.044 V) and meets it at the other three.

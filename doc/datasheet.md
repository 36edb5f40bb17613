# RUMLE datasheet

RUMLE converts a differential input of up to 2 VREF alpha peak-to-peak (about 2.36 Vpp at the typical corner) at 200 kS/s from a 6.4 MHz clock. Each conversion takes 32 clock cycles: six of sampling, ten decisions, and sixteen repeated comparisons of the residue. DOUT is a 14-bit word in 1/16 LSB, where 1 LSB is 2.34375 mV at the input.

The core (both bootstrapped switches and the comparator) is drawn by `layout/rumle_core.py` and passes DRC and LVS in `signoff run signoff/core.toml`. Its extraction meets the comparator noise row there, but it is not yet used by the converter's rows, because the extracted comparator is still below the 0.33 LSB window of the estimator budget and above 1.95 V of device stress at fast_hot (see the notes). Every figure below is therefore from the schematic (transistor-level blocks with junction areas, the controller RTL co-simulated in Icarus through d_cosim) unless its line says "extracted". Since the core was drawn, its schematic carries no wire loads of its own, because LVS admits no ideal element. The real-number model is not built yet. The run that gave each figure is named beside it. A "sim" run is `signoff sim signoff/rumle.toml BENCH --corner ...`.

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | in | input, 0.9 V common mode, 500 ohm source or less |
| VREF | in | 1.2 V DAC reference |
| VDDA, VSSA, VDDD, VSSD | supply | 1.7 to 1.9 V |
| CLK | in | 6.4 MHz, 45 to 55% duty |
| PD | in | high powers down; asynchronous assert, synchronous release |
| TEST_EN, CAP_SEL[2:0] | in | test mode and capacitor select, changed only in power-down (test mode is not built yet) |
| ERR9..ERR5[7:0] | in | bit errors of C8 to C4, signed, 1/16 LSB |
| DOUT[13:0] | out | 16 D + 8 - T(n) plus the error words of the bits that are set, saturated to 0 and 16383 |
| DRDY | out | high for one cycle when DOUT is new |
| OVR | out | set when DOUT clips, or when D is 0 or 1023 and every repeat agreed with the last decision |
| TPH | out | test phase (low until test mode is built) |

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

## Performance

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| gain, output LSB over input LSB (1/alpha) | 1.0143 | 1.0126 | 1.0156 | convert bench |
| DC inputs from the best-fit line (LSB) | 0.33 | 0.58 | 0.49 | convert bench |
| first conversion after release, from that line (LSB) | 0.09 | 0.41 | 0.49 | convert bench |
| sine, largest error from the best-fit sine (LSB) | 1.49 | 0.86 | 0.78 | sine bench |
| sine, rms error from the best-fit sine (LSB) | 0.56 | 0.44 | 0.56 | sine bench |
| sampling error of the held sine (LSB rms) | 0.0028 | 0.0021 | 0.0040 | sampler bench |
| switch on-resistance over 0.3 to 1.5 V (ohm) | 103 to 113 | 95 to 106 | 116 to 127 | sampler bench |
| largest device voltage in the core, sampler transient (V) | 2.06 | 2.06 | 2.13 | sampler bench (own row switch_stress, not met) |
| comparator noise (LSB rms, estimate from .noise) | 0.483 | 0.426 | 0.463 | comparator bench |
| comparator decision on 0.1 LSB (ns) | 3.4 | 4.9 | 4.3 | comparator bench |
| comparator energy per decision, core's VDDA (fJ) | 160 | 119 | 395 | comparator bench |
| largest device voltage in the comparator (V) | 1.87 | 1.79 | 1.94 | comparator bench |
| comparator offset, nominal (mV) | 0.125 | | | offset bench, sim (0.25 mV steps) |
| comparator offset sigma, 8 mismatch samples (mV) | 6.7 | | | offset bench |
| analog power at 200 kS/s, VDDA + VREF (uW) | 3.43 | 3.67 | 4.28 | sine bench |
| power-down current, VDDA + VDDD + VREF (uA) | 0.002 | 0.002 | 0.043 | powerdown bench |

Every figure of this table is from `signoff run signoff/rumle.toml` in a clean-clone CI run, except the line marked sim. The offset samples at tt read -17.9, 0.9, -7.1, 3.6, 0.4, -0.1, -4.9 and -2.6 mV (mean -3.5 mV).

### Extracted core

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| comparator noise (LSB rms, estimate from .noise) | 0.331 | 0.314 | 0.322 | comparator bench, `signoff run signoff/core.toml` |
| comparator decision on 0.1 LSB (ns) | 13.9 | 20.6 | 15.1 | comparator bench, the same |
| largest device voltage in the comparator (V) | 1.91 | 1.82 | 2.01 | comparator bench, the same |
| trip point without mismatch (mV) | -0.125 | -0.125 | -0.125 | offset bench, the same (own row layout_offset) |
| sampling error of the held sine (LSB rms) | 0.0061 | | | `make extracted` (sampler) |
| largest device voltage in the core, sampler transient (V) | 1.99 | | | `make extracted` (sampler) |
| DC inputs from the best-fit line (LSB) | 0.76 | | | `make extracted` (convert) |
| first conversion after release, from that line (LSB) | 0.51 | | | `make extracted` (convert) |
| sine, largest error from the best-fit sine (LSB) | 0.78 | | | `make extracted` (sine) |
| analog power at 200 kS/s, VDDA + VREF (uW) | 4.93 | | | `make extracted` (sine) |

The core measures 281.9 x 67.1 um (18913 um2) and adds 581 fF of wiring in all. TOPP and TOPN carry 22 fF each, the integrating nodes DP and DN 5.1 fF each, the latch nodes 11 fF each and EVAL 20 fF (pex netlist of the core run).

The switches sit in one row under a shared channel, mirrored about the core's axis. The comparator hangs below them in two bands of devices that face their own channel. Its halves are mirror images about the same axis, with the input pair as a cross-coupled quad in the middle columns and the clock gate at the left end. The integrating and latch nodes run in the order LP DP DN LN between ground rows, and the stubs of each pair reach equally far, so that DP and DN see the same wiring.

![core layout](core_layout.png)

## Notes

- The residue estimate is read from a 17-entry table generated by `rumle/table.py` for 0.38 LSB of comparator noise at the comparator (0.39 code LSB with alpha 0.97), bounded to 0.8 LSB. The comparator now reads 0.48 LSB at tt on the schematic and 0.33 LSB on the extraction. The table is regenerated once the extracted comparator is final. Transistor runs are noise-free, so every count is 0 or 16 and the estimate sits at plus or minus 0.8 LSB. That is the main part of the DC and sine errors above.
- The gain is 1/alpha: the top plate is attenuated by its parasitics, so the DAC steps are alpha times their nominal size and a code LSB at the input is alpha times 2.34375 mV.
- DAC settling at slow_cold with 45% clock duty: the C8 halves stepping down and up leave 4.3e-5 and 2.0e-6 LSB on the top plates at the comparator's clock edge (settling bench, sim at slow_cold).
- The device voltage figures take VDS, VGS to either diffusion and the body junction, which the kit bounds at 1.95 V for its 1.8 V devices. Gate to body is left out, because a bootstrapped NMOS switch carries about 3 V there by design.
- The extracted comparator meets the noise row (0.3 to 0.6 LSB) at all three corners but not the 0.33 LSB floor of the window at slow_cold and fast_hot. Its wiring (5 fF on each integrating node against about 3 fF of devices, 20 fF on EVAL) lengthens the integration from 1.5 to 3.6 ns at tt, which lowers the noise. The 1 um long input pair and the low-threshold latch NMOS were sized against that wiring. The comparator's largest device voltage on the extraction is 2.01 V at fast_hot, where the high latch node is kicked above VDDA at the reset edge.
- The comparator's offset is not trimmed. Test mode does not need a bound on it, because the tester centres the test input on the offset that it measures. The own row comparator_offset holds sigma at 15 mV or less, which keeps six sigma inside the 94 mV between the largest DC test input and the end of the code range.

## Crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no locked corner covers, from `bench/crossings.toml`, outside CI. The table below is from one run of that target on the schematic blocks of this datasheet, after the last comparator change. It was not run on the extracted core.

| crossing | process, supply, temperature, R and C | switch stress (V) | sampling (LSB rms) | Ron (ohm) | noise (LSB) | decision (ns) | offset (mV) | settling (LSB) | reset delay (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.7 V, 125 C | 1.971 | 0.0018 | 163 to 187 | 0.529 | 4.3 | 0.125 | 4.3e-5 | 736 |
| ff_hot_low | ff, 1.7 V, 125 C | 1.917 | 0.0022 | 127 to 141 | 0.483 | 3.9 | 0.125 | 4.3e-5 | 514 |
| ff_cold | ff, 1.9 V, -40 C | 2.197 | 0.0031 | 72 to 76 | 0.419 | 3.0 | 0.125 | 4.3e-5 | 348 |
| ss_cold_rc_low | ss, 1.7 V, -40 C, R and C low | 2.046 | 0.0048 | 98 to 111 | 0.425 | 5.4 | 0.125 | 8.5e-5 | 633 |
| ff_hot_rc_high | ff, 1.9 V, 125 C, R and C high | 2.124 | 0.0014 | 113 to 123 | 0.464 | 3.8 | 0.125 | 4.3e-5 | 431 |

The comparator noise stays inside the locked 0.3 to 0.6 LSB at every crossing and inside the 0.33 to 0.50 LSB window at both passives crossings. At ss, 1.7 V, 125 C it reads 0.529 LSB, above the window, which the locked corners do not judge. The switch's device stress misses 1.95 V at four crossings, as it does at the locked corners.

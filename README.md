# RUMLE

RUMLE is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 with the 1.8 V devices, for a 1.7 to 1.9 V supply and -40 to 125 C. It samples on the top plates of a split binary capacitor DAC, resolves ten bits with a StrongARM comparator, and then fires the comparator sixteen more times on the residue. The count of ones reads a maximum-likelihood residue estimate from a 17-entry table, following "Statistical estimator for simultaneous noise and mismatch suppression in SAR ADC" (Banerjee and Sanyal), section "Estimation of capacitor mismatch and noise". Stored capacitor errors are added back for each bit that is set. The first conversion after power-down release is valid, because every analog block is dynamic or switched.

```
            VREF (1.2 V)                                       VDDA   VDDD
              |                                                  |      |
 VINP --[bootstrap P]--+-- TOPP --[cdac P]<-- 20 half drivers ---+  [power]--VDDD_SW, RSTN
                       |                          ^                     |
                       +--[StrongARM]--[SR latch]-+--> [rumle_ctrl] ----+--> DOUT[13:0] DRDY OVR TPH
                       |                          |        ^
 VINN --[bootstrap N]--+-- TOPN --[cdac N]<-- 20 half drivers
                                                           |
              SAMPLE, CLKC, DAC control  <-----------------+   CLK PD TEST_EN CAP_SEL ERR9..ERR5
```

## Results

The core (both switches and the comparator) is drawn by a script, passes DRC and LVS in `signoff/core.toml`, and every converter bench simulates its extraction. The DAC, SR latch and power cell are simulated from their schematics with junction areas, and the controller RTL is co-simulated in Icarus. A real-number model around the same RTL takes its parameters from block runs on the extracted core at each corner, calibrates 20 dies by the tester's procedure in test mode, and converts the sine. Every figure below is from `signoff run signoff/rumle.toml` in a clean-clone CI run, except the trip point, which is from `signoff run signoff/core.toml` (the "core run").

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| sampling error of the held sine (LSB rms) | 0.15 | 0.0063 | 0.0043 | 0.0039 | sampler bench |
| the same, 8 mismatch samples at tt (worst, LSB rms) | 0.15 | 0.0073 | | | sampler bench |
| DC inputs from the best-fit line (LSB) | 3 | 0.76 | 0.73 | 0.42 | convert bench |
| first conversion after release (LSB) | 3 | 0.51 | 0.09 | 0.32 | convert bench |
| DC inputs, 6 mismatch samples at tt (worst, LSB) | 3 | 1.15 | | | convert bench |
| sine from the best-fit sine, 32 conversions (LSB) | 3 | 0.69 | 0.83 | 0.85 | sine bench |
| comparator noise (LSB rms, estimate from .noise) | 0.3 to 0.6 | 0.331 | 0.314 | 0.322 | comparator bench |
| the same, own window of the estimator budget (open) | 0.33 to 0.50 | 0.331 | 0.314 | 0.322 | comparator bench |
| trip point without mismatch (mV, own row) | -1 to 1 | -0.12 | -0.20 | -0.02 | offset bench, core run |
| comparator offset sigma, 8 samples at tt (mV, own row) | 15 | 9.5 | | | offset bench |
| largest device voltage, switches (V, own row, open) | 1.95 | 1.99 | 1.94 | 2.04 | sampler bench |
| largest device voltage, comparator (V, own row, open) | 1.95 | 1.91 | 1.82 | 2.01 | comparator bench |
| power-down current, VDDA + VDDD + VREF (uA) | 1 | 0.002 | 0.002 | 0.043 | powerdown bench |
| analog power at 200 kS/s, VDDA + VREF (uW) | 15 | 4.93 | | | sine bench |
| DAC settling error at the comparator edge, 45% duty (LSB, own row) | 0.1 | | 4.3e-5 | | settling bench |
| model: SNDR after calibration, median of 20 dies (dB) | 61 | 65.17 | 65.01 | 65.24 | model bench |
| model: largest recovered error-word error over 20 dies (LSB) | 0.25 | 0.12 | 0.12 | 0.12 | model bench |
| model without noise against the transistors, six DC inputs (LSB) | 1 | 0.021 | 0.058 | 0.058 | agree bench |
| the same, a C8 and a C4 test pair (LSB, own row) | 0.5 | 0.005 | 0.004 | 0.009 | agree bench |
| comparator hysteresis (mV, own row) | -0.047 to 0.047 | 0.01 | 0 | 0.01 | offset bench |
| logic bench, flow | | | | | not built yet |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high R and C) and fast_hot (ff, 1.9 V, 125 C, low R and C). Each bench also runs alone with `signoff sim signoff/rumle.toml BENCH --corner CORNER`.

The full list of rows, with what is still open, is in `signoff/pending`. The datasheet (`doc/datasheet.md`) has the figures behind each row, `doc/sine.png` shows the sine conversions of the clean-clone CI run at the three corners, and `doc/core_layout.png` shows the drawn core.

![sine](doc/sine.png)

## Use

```
make demo     # converts the sine at the typical corner and prints the codes and the figures
make check    # what CI runs: builds from source, runs pytest and signoff on every configuration
```

`make layout` draws the core into `build/gds/rumle_core.gds` (part of `make build`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI. `make records` runs the model's recorded cases of the design review (noise forced, offset at +4 sigma, a saturated test input), outside CI. `make plots` redraws `doc/sine.png` from the last signoff run and needs matplotlib, which CI does not install.

A whole `.ci/run` took 18.5 minutes on 8 cores from a clean clone with an empty HOME, against an aim of 30. On 2 cores it will take about three times as long.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT`, Magic and KLayout (its Python module `klayout`, installed by pip in CI) for the core layout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the levels above (`rumle_core`, `rumle_analog`) |
| `layout/` | the script that draws the core, and the one that renders its picture |
| `rtl/` | the controller and its generated estimator table |
| `bench/` | the ngspice testbenches and the block decks of the model and agree commands, the co-simulation wrapper, the block list that the converter and the crossings share, and the configurations of the crossings and of the model's records, which CI does not run |
| `model/` | the real-number model of the analog half and its harness around the controller RTL |
| `rumle/` | measurements, the table generator, the tester's calibration, the model and agree commands, the behavioural SAR and the netlist converter |
| `signoff/` | the sign-off configurations (`rumle.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes and the datasheet |

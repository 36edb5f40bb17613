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

The core (both switches and the comparator) is drawn by a script, passes DRC and LVS, and its extraction meets the comparator noise row in `signoff/core.toml`. The converter's rows still run on the core's schematic, because the extracted comparator reads 0.314 LSB at slow_cold, under the 0.33 LSB window of the estimator budget, and 2.01 V of device stress at fast_hot (see the datasheet). Every figure below is from the schematic (transistors with junction areas, the controller RTL co-simulated in Icarus) unless the "from" column says extracted, in the run named in the last column. The model is not built yet.

| row | limit | tt | slow_cold | fast_hot | from | run |
|---|---|---|---|---|---|---|
| sampling error of the held sine (LSB rms) | 0.15 | 0.0028 | 0.0021 | 0.0040 | schematic | sampler bench |
| the same, 8 mismatch samples at tt (worst, LSB rms) | 0.15 | 0.0050 | | | schematic | sampler bench |
| DC inputs from the best-fit line (LSB) | 3 | 0.33 | 0.58 | 0.49 | schematic | convert bench |
| first conversion after release (LSB) | 3 | 0.09 | 0.41 | 0.49 | schematic | convert bench |
| DC inputs, 6 mismatch samples at tt (worst, LSB) | 3 | 2.50 | | | schematic | convert bench |
| sine from the best-fit sine, 32 conversions (LSB) | 3 | 1.49 | 0.86 | 0.78 | schematic | sine bench |
| comparator noise (LSB rms, estimate from .noise) | 0.3 to 0.6 | 0.483 | 0.426 | 0.463 | schematic | comparator bench |
| the same, own window of the estimator budget | 0.33 to 0.50 | 0.483 | 0.426 | 0.463 | schematic | comparator bench |
| comparator noise of the extracted core | 0.3 to 0.6 | 0.331 | 0.314 | 0.322 | extracted | comparator bench, core run |
| trip point of the extracted core without mismatch (mV, own row) | -1 to 1 | -0.125 | -0.125 | -0.125 | extracted | offset bench, core run |
| comparator offset sigma, 8 samples at tt (mV, own row) | 15 | 6.7 | | | schematic | offset bench |
| largest device voltage, switches (V, own row, open) | 1.95 | 2.06 | 2.06 | 2.13 | schematic | sampler bench |
| largest device voltage, comparator (V, own row) | 1.95 | 1.87 | 1.79 | 1.94 | schematic | comparator bench |
| power-down current, VDDA + VDDD + VREF (uA) | 1 | 0.002 | 0.002 | 0.043 | schematic | powerdown bench |
| analog power at 200 kS/s, VDDA + VREF (uW) | 15 | 3.43 | | | schematic | sine bench |
| DAC settling error at the comparator edge, 45% duty (LSB, own row) | 0.1 | | 4.3e-5 | | schematic | settling bench |
| test-mode calibration, model SNDR, model agreement, logic bench, flow | | | | | | not built yet |

Each run is `signoff run signoff/rumle.toml` (the CI run), except the "core run", which is `signoff run signoff/core.toml`. Their benches are also run one at a time with `signoff sim signoff/rumle.toml BENCH --corner CORNER`. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high R and C) and fast_hot (ff, 1.9 V, 125 C, low R and C).

The full list of rows, with what is still open, is in `signoff/pending`. The datasheet (`doc/datasheet.md`) has the figures behind each row, `doc/sine.png` shows the sine conversions of the first converter at the three corners (not redrawn since), and `doc/core_layout.png` shows the drawn core.

![sine](doc/sine.png)

## Use

```
make demo     # converts the sine at the typical corner and prints the codes and the figures
make check    # what CI runs: builds from source, runs pytest and signoff on every configuration
```

`make layout` draws the core into `build/gds/rumle_core.gds` (part of `make build`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI. `make plots` redraws `doc/sine.png` from the last signoff run and needs matplotlib, which CI does not install.

A whole `make check` took 36 minutes on 8 cores from a clean clone, with two other simulations running beside it, most of it the three sine runs of 17 to 25 minutes each. On 2 cores it will take about three times as long.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT`, Magic and KLayout (its Python module `klayout`, installed by pip in CI) for the core layout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the levels above (`rumle_core`, `rumle_analog`) |
| `layout/` | the script that draws the core, and the one that renders its picture |
| `rtl/` | the controller and its generated estimator table |
| `bench/` | the ngspice testbenches, the co-simulation wrapper, and the configuration of the crossings, which CI does not run |
| `rumle/` | measurements, the table generator, the behavioural SAR and the netlist converter |
| `signoff/` | the sign-off configurations (`rumle.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes and the datasheet |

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

The core (both switches and the comparator) is drawn by a script and passes DRC and LVS. Its extraction is judged in `signoff/core.toml`, but the converter's rows still run on the core's schematic, because the extracted comparator reads 0.26 LSB of noise at tt, under the 0.3 LSB row (see the datasheet). Every figure below is from the schematic (transistors with junction areas, the controller RTL co-simulated in Icarus) unless the "from" column says extracted, in the run named in the last column. The model is not built yet.

| row | limit | tt | slow_cold | fast_hot | from | run |
|---|---|---|---|---|---|---|
| sampling error of the held sine (LSB rms) | 0.15 | 0.0023 | 0.0019 | 0.0017 | schematic | sampler bench, sim |
| DC inputs from the best-fit line (LSB) | 3 | 0.46 | 0.85 | 0.81 | schematic | convert bench, first converter |
| first conversion after release (LSB) | 3 | 0.06 | 0.56 | 0.13 | schematic | convert bench, first converter |
| sine from the best-fit sine, 32 conversions (LSB) | 3 | 0.81 | 1.05 | 0.89 | schematic | sine bench, first converter |
| comparator noise (LSB rms, estimate from .noise) | 0.3 to 0.6 | 0.419 | 0.387 | 0.379 | schematic | comparator bench, sim |
| the same, own window of the estimator budget | 0.33 to 0.50 | 0.419 | 0.387 | 0.379 | schematic | comparator bench, sim |
| comparator noise of the extracted core | 0.3 to 0.6 | 0.257 | 0.289 | 0.237 | extracted | comparator bench, core run (open) |
| comparator offset sigma, 8 samples at tt (mV, own row) | 15 | 8.9 | | | schematic | offset bench, sim |
| largest device voltage, switches (V, own row) | 1.95 | 2.06 | 2.05 | 2.12 | schematic | sampler bench, sim (open) |
| largest device voltage, comparator (V, own row) | 1.95 | 1.86 | 1.78 | 1.94 | schematic | comparator bench, sim |
| power-down current, VDDA + VDDD + VREF (uA) | 1 | 0.002 | 0.002 | 0.16 | schematic | powerdown bench, first converter |
| analog power at 200 kS/s, VDDA + VREF (uW) | 15 | 3.33 | | | schematic | sine bench, first converter |
| test-mode calibration, model SNDR, model agreement, logic bench, flow | | | | | | not built yet |

A "sim" figure is from `signoff sim signoff/rumle.toml BENCH --corner CORNER` on the present blocks. A "first converter" figure is from the CI run of the first converter, before the comparator and switch were changed, and `signoff run signoff/rumle.toml` in CI makes all of them again. The "core run" is `signoff run signoff/core.toml`. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high R and C) and fast_hot (ff, 1.9 V, 125 C, low R and C).

The full list of rows, with what is still open, is in `signoff/pending`. The datasheet (`doc/datasheet.md`) has the figures behind each row, `doc/sine.png` shows the sine conversions of the first converter at the three corners, and `doc/core_layout.png` shows the drawn core.

![sine](doc/sine.png)

## Use

```
make demo     # converts the sine at the typical corner and prints the codes and the figures
make check    # what CI runs: builds from source, runs pytest and signoff on every configuration
```

`make layout` draws the core into `build/gds/rumle_core.gds` (part of `make build`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make extracted` runs the converter's benches on the extracted core (`EXTRACTED_CORNER`, `EXTRACTED_BENCHES`), both outside CI. `make plots` redraws `doc/sine.png` from the last signoff run and needs matplotlib, which CI does not install.

A whole `make check` took about 16 minutes on 8 cores, most of it the three sine runs of about 9 minutes each. On 2 cores it will take about three times as long.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT`, Magic and KLayout (its Python module `klayout`, installed by pip in CI) for the core layout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the levels above (`rumle_core`, `rumle_analog`) |
| `layout/` | the script that draws the core, and the one that renders its picture |
| `rtl/` | the controller and its generated estimator table |
| `bench/` | the ngspice testbenches, the co-simulation wrapper, and the configurations of the crossings and the extracted converter, which CI does not run |
| `rumle/` | measurements, the table generator, the behavioural SAR and the netlist converter |
| `signoff/` | the sign-off configurations (`rumle.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes and the datasheet |

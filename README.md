# RUMLE

RUMLE is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 with the 1.8 V devices, for a 1.7 to 1.9 V supply and -40 to 125 C. It samples on the top plates of a split binary capacitor DAC, resolves ten bits with a StrongARM comparator, and then fires the comparator sixteen more times on the residue. The count of ones reads a maximum-likelihood residue estimate from a 17-entry table, following "Statistical estimator for simultaneous noise and mismatch suppression in SAR ADC" (Banerjee and Sanyal), section "Estimation of capacitor mismatch and noise". Stored capacitor errors are added back for each bit that is set. The first conversion after power-down release is valid, because every analog block is dynamic or switched. The REP pins set the repeats of a burst: none, 8, 16 (REP tied low, as specified) or 48, for 400, 266.7, 200 or 100 kS/s.

```
            VREF (1.2 V)                                       VDDA   VDDD
              |                                                  |      |
 VINP --[bootstrap P]--+-- TOPP --[cdac P]<-- 20 half drivers ---+  [power]--VDDD_SW, RSTN
                       |                          ^                     |
                       +--[StrongARM]--[SR latch]-+--> [rumle_ctrl] ----+--> DOUT[13:0] DRDY OVR TPH
                       |                          |        ^
 VINN --[bootstrap N]--+-- TOPN --[cdac N]<-- 20 half drivers
                                                           |
              SAMPLE, CLKC, DAC control  <-----------------+   CLK PD TEST_EN CAP_SEL REP ERR9..ERR5
```

## Results

The core (both switches and the comparator) is drawn by a script, passes DRC and LVS in `signoff/core.toml`, and every converter bench simulates its extraction. The DAC, SR latch and power cell are simulated from their schematics with junction areas, and the controller RTL is co-simulated in Icarus. The controller has a clock gate on each register group. It goes through the stock OpenROAD flow on sky130hd, and its routed netlist is what the power-down bench simulates. A real-number model around the same RTL takes its parameters from block runs on the extracted core at each corner, calibrates 20 dies by the tester's procedure in test mode, and converts the sine. Every figure below is from `signoff run signoff/rumle.toml` in a clean-clone CI run, except the trip point, which is from `signoff run signoff/core.toml` in the same run (the "core run").

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| sampling error of the held sine (LSB rms) | 0.15 | 0.0060 | 0.0056 | 0.0046 | sampler bench |
| the same, 8 mismatch samples at tt (worst, LSB rms) | 0.15 | 0.0071 | | | sampler bench |
| DC inputs from the best-fit line (LSB) | 3 | 0.67 | 0.50 | 0.89 | convert bench |
| first conversion after release (LSB) | 3 | 0.15 | 0.37 | 0.18 | convert bench |
| DC inputs, 6 mismatch samples at tt (worst, LSB) | 3 | 0.90 | | | convert bench |
| sine from the best-fit sine, 32 conversions (LSB) | 3 | 0.93 | 0.84 | 0.85 | sine bench |
| comparator noise (LSB rms, estimate from .noise) | 0.3 to 0.6 | 0.410 | 0.338 | 0.523 | comparator bench |
| the same at ff, 1.9 V, -40 C (own row) | 0.3 to 0.6 | | | 0.314 | comparator bench |
| the same, own window of the estimator budget (open) | 0.33 to 0.50 | 0.410 | 0.338 | 0.523 | comparator bench |
| power-down current, VDDA + VDDD + VREF (uA) | 1 | 0.0003 | 0.0002 | 0.044 | powerdown bench |
| analog power at 200 kS/s, VDDA + VREF (uW) | 15 | 4.97 | | | sine bench |
| model: SNDR after calibration, median of 20 dies (dB) | 61 | 64.33 | 64.41 | 62.17 | model bench |
| model: largest recovered error-word error over 20 dies (LSB) | 0.25 | 0.14 | 0.14 | 0.16 | model bench |
| model without noise against the transistors, six DC inputs (LSB) | 1 | 0.073 | 0.022 | 0.060 | agree bench |
| controller bench on the model in lockstep with the ungated controller, failed checks of 25921, RTL and routed netlist | 0 | 0 | | | logic bench |
| unknown output bits after reset, RTL and routed netlist | 0 | 0 | | | logic bench |
| routed controller, DRC and antenna violations | 0 | 0 | | | flow bench |
| routed controller, setup and hold slack at the slow library, 5% derate (ns) | 0 | 2.379, 0.216 | | | flow bench |
| routed controller, setup and hold slack at the fast library, 5% derate (ns) | 0 | 6.253, 0.152 | | | flow bench |
| routed controller power at tt, 16 repeats, one conversion's activity (uW, own row) | 20 | 18.54 | | | flow bench |
| no repeats: six DC inputs, first conversion after release (LSB, own rows) | 3 | 0.48, 0.32 | | | convert_none bench |
| 8 repeats: the same (LSB, own rows) | 3 | 0.67, 0.15 | | | convert_8 bench |
| 48 repeats: the same (LSB, own rows) | 3 | 0.67, 0.15 | | | convert_48 bench |
| analog power with none, 8 and 48 repeats (uW, own rows) | 15 | 7.25, 5.75, 3.82 | | | convert_none, convert_8, convert_48 benches |
| model: SNDR with no repeats, median of 20 dies (dB, own row, open) | 55.5 | 55.69 | 56.65 | 54.55 | model bench |
| model: SNDR with 8 repeats (dB, own row) | 61 | 62.10 | 62.04 | 61.02 | model bench |
| model: SNDR with 48 repeats (dB, own row, open) | 67 | 66.77 | 66.66 | 63.47 | model bench |
| trip point without mismatch (mV, own row) | -1 to 1 | 0.03 | 0.00 | 0.15 | offset bench, core run |
| largest device voltage, switches (V, own row, open) | 1.95 | 1.99 | 1.94 | 2.04 | sampler bench |
| largest device voltage, comparator (V, own row, open) | 1.95 | 1.89 | 1.83 | 1.995 | comparator bench |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high R and C) and fast_hot (ff, 1.9 V, 125 C, low R and C). The logic and flow rows have no analog corner and are printed under tt. Each bench also runs alone with `signoff sim signoff/rumle.toml BENCH --corner CORNER`.

With the analog power and the model's SNDR at tt, the Walden figure of merit is 18.5 fJ/step and the Schreier figure 167.4 dB. With the gated controller's power added (23.5 uW in all) they are 87.4 fJ/step and 160.6 dB, where the ungated controller would give 257 fJ/step and 155.9 dB. The datasheet gives the same figures at every repeat count. The full list of rows, with what is still open, is in `signoff/pending`, and the datasheet (`doc/datasheet.md`) has every row and own figure at each corner with its run, the pins, formats and timing, and the crossings.

![sine](doc/sine.png)

## Use

```
make demo     # converts the sine at the typical corner and prints the codes and the figures
make check    # what CI runs: builds from source, runs pytest and signoff on every configuration
```

`make build` draws the core into `build/gds/rumle_core.gds` and takes the controller through the stock flow into `build/flow/` (3 minutes on 8 cores with `NUM_CORES=8`). Outside CI:

- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and the comparator bench alone at the rest of the supply and temperature crossings.
- `make records` runs the model's recorded cases of the design review (noise forced, offset at +4 sigma, a saturated test input) and the converter at full scale at fast_hot.
- `make linearity` runs the model's code-density test of one calibrated die.
- `make plots PLOT_RUNS=build/signoff/rumle/spec` redraws the pictures in `doc/` from a signoff run, the linearity run and the crossings.

A whole run of `.ci/run` on 8 cores, from a clean clone with an empty HOME, took 37.4 minutes, over the specification's aim of 30. The rows of `signoff/rumle.toml` took 27.0 minutes and its planted faults 6.2, beside the core's configuration. signoff runs the locked rows first, so the sine runs at slow_cold and fast_hot, which only the own row function_corners needs, started 13 minutes in, behind the comparator bench and the model bench, which both run the noise estimate, and they set the end of the rows. On 2 cores it will take about three times as long.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Magic and KLayout (its Python module `klayout`, installed by pip in CI) for the core layout, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the levels above (`rumle_core`, `rumle_analog`) |
| `layout/` | the script that draws the core, and the one that renders its picture |
| `rtl/` | the controller and its generated estimator table |
| `flow/` | the controller's settings and constraints for the stock flow, and the testbench that gives its activity for the power figure |
| `scripts/` | the script that runs the stock flow |
| `bench/` | the ngspice testbenches and the decks of the comparator, model and agree commands, the co-simulation wrapper, the block list that the converter and the crossings share, and the configurations of the crossings, the model's records and the full-scale record, which CI does not run |
| `model/` | the real-number model of the analog half, its harness around the controller RTL, and the controller's self-checking bench and reset test |
| `rumle/` | measurements, the table generator, the tester's calibration, the comparator, model, agree, logic, flow and linearity commands, the behavioural SAR, the netlist converter and the plots |
| `signoff/` | the sign-off configurations (`rumle.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes, the datasheet and its pictures |

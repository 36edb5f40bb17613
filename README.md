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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, the controller RTL co-simulated in Icarus), in the run named in the last column. Nothing is drawn or extracted yet, and the model is not built yet.

RESULTS_TABLE

The full list of rows, with what is still open, is in `signoff/pending`.

## Use

```
make demo     # converts the sine at the typical corner and prints the codes and the figures
make check    # what CI runs: builds from source, runs pytest and signoff on every configuration
```

`make crossings` runs the comparator and sampler benches at the crossings of the specification's ranges, outside CI.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the levels above (`rumle_core`, `rumle_analog`) |
| `rtl/` | the controller and its generated estimator table |
| `bench/` | the ngspice testbenches and the co-simulation wrapper |
| `rumle/` | measurements, the table generator, the behavioural SAR and the netlist converter |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes and the datasheet |

RUMLE sine: 32 conversions of the 2.0 Vpp 93.75 kHz sine at 200 kS/s
.param vdd=1.8 vref=1.2 vcm=0.9
.param tclk=156.25n trel=1u
.include analog/rumle_analog.sp

* INPUT SINE
* 2.0 Vpp differential, 15 cycles in 32 conversion periods
Vsrcp SRCP 0 dc {vcm} sin({vcm} 0.5 93.75k 0 0 0)
Vsrcn SRCN 0 dc {vcm} sin({vcm} -0.5 93.75k 0 0 0)
Rsrcp SRCP VINP 500
Rsrcn SRCN VINN 500

* POWER-DOWN
Vpd PD 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vref VREF 0 {vref}

* MODE
* normal conversions
Vtesten TEST_EN 0 0
Vcapsel2 CAP_SEL2 0 0
Vcapsel1 CAP_SEL1 0 0
Vcapsel0 CAP_SEL0 0 0
* sixteen repeats
Vrep1 REP1 0 0
Vrep0 REP0 0 0

* CLOCK
* 6.4 MHz, 0.2 ns edges, 50% duty
Vclk CLK 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})

* CONVERTER
Xadc VINP VINN VREF PD SAMPLE CLKC AP9 AP8 AP7 AP6 AP5
+ AP4 AP3 AP2 AP1 AP0 BP9 BP8 BP7 BP6 BP5 BP4 BP3
+ BP2 BP1 BP0 AN9 AN8 AN7 AN6 AN5 AN4 AN3 AN2 AN1
+ AN0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 Q
+ QB RSTN VDDD_SW DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DRDY OVR TPH VDDA 0 VDDD 0
+ rumle_analog

* controller rail, about 600 cells of the kit's library
Crail VDDD_SW 0 200p

.include bench/rumle_controller.inc

* ANALOG POWER
* VDDA and the reference over 32 conversions, from the first sampling phase on
* Measured in the control block, because linearize would run a netlist .meas again on its own plot.

.control
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(sample) v(drdy) v(ovr) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) vdda#branch vref#branch v(vdda) v(vref)
tran 5n 168u
let supply = -(vdda#branch*v(vdda) + vref#branch*v(vref))
meas tran power avg supply from=3u to=163u
let power_uw = power*1e6
print power_uw
wrdata sine_sample.txt v(sample)
linearize
wrdata sine_waves.txt v(srcp) v(srcn) v(sample) v(drdy) v(ovr) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end

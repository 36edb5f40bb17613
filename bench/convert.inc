* The deck that includes this body sets repeats (0, 8, 16 or 48) and offset. Input k steps at
* offset + (k - 1) conversion lengths, in cycles after release.
.param vdd=1.8 vref=1.2 vcm=0.9
.param tclk=156.25n lsb=2.34375m trel=2u
.param x1=-460.7 x2=-255.7 x3=-0.7 x4=0.3 x5=255.7 x6=460.7
.param cycles={16+repeats}
.param tstop={trel+(6*cycles+12)*tclk}
.include analog/rumle_analog.sp

* INPUTS
* one step a conversion, from the second on
.param step2={trel+(offset+cycles)*tclk} step3={step2+cycles*tclk} step4={step3+cycles*tclk}
.param step5={step4+cycles*tclk} step6={step5+cycles*tclk}
Vsrcp SRCP 0 pwl(0 {vcm+x1*lsb/2} {step2} {vcm+x1*lsb/2} {step2+10n} {vcm+x2*lsb/2} {step3} {vcm+x2*lsb/2} {step3+10n} {vcm+x3*lsb/2} {step4} {vcm+x3*lsb/2} {step4+10n} {vcm+x4*lsb/2} {step5} {vcm+x4*lsb/2} {step5+10n} {vcm+x5*lsb/2} {step6} {vcm+x5*lsb/2} {step6+10n} {vcm+x6*lsb/2})
Vsrcn SRCN 0 pwl(0 {vcm-x1*lsb/2} {step2} {vcm-x1*lsb/2} {step2+10n} {vcm-x2*lsb/2} {step3} {vcm-x2*lsb/2} {step3+10n} {vcm-x3*lsb/2} {step4} {vcm-x3*lsb/2} {step4+10n} {vcm-x4*lsb/2} {step5} {vcm-x4*lsb/2} {step5+10n} {vcm-x5*lsb/2} {step6} {vcm-x5*lsb/2} {step6+10n} {vcm-x6*lsb/2})
Rsrcp SRCP VINP 500
Rsrcn SRCN VINN 500

* POWER-DOWN
* released between two clock edges
Vpd PD 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vref VREF 0 {vref}

* MODE
* normal conversions, REP from the repeat count
Vtesten TEST_EN 0 0
Vcapsel2 CAP_SEL2 0 0
Vcapsel1 CAP_SEL1 0 0
Vcapsel0 CAP_SEL0 0 0
Vrep1 REP1 0 {(repeats == 8 || repeats == 48) ? vdd : 0}
Vrep0 REP0 0 {(repeats == 0 || repeats == 48) ? vdd : 0}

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

* SIMULATOR
* The 5 ns step is also the maximum step, and trtol stays at the XSPICE default of 1. A 20 ns
* maximum step, device bypass, and trtol of 2, 3 or 7 each moved codes.
.option klu
.csparam tstop={tstop}

* The supply currents are written before linearize, on the simulator's own time points, so that
* the post integrates the charge of every edge.
.control
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(sample) v(clkc) v(xadc.topp) v(xadc.topn) v(drdy) v(ovr) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) vdda#branch vref#branch v(vdda) v(vref)
tran 5n $&tstop
wrdata convert_supply.txt v(drdy) v(vdda) v(vref) vdda#branch vref#branch
linearize
wrdata convert_waves.txt v(srcp) v(srcn) v(sample) v(clkc) v(xadc.topp) v(xadc.topn) v(drdy) v(ovr) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

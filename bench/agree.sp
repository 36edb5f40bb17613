RUMLE agree: six DC conversions, then a test pair on C8 and one on C4, for the comparison with the model
* The agree command fills the inputs, the first release and the lag, and puts the corner's header
* and cells in place of the first two includes. The header sets vdd, vref and vcm, so this deck must
* not set them again.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include analog/rumle_analog.sp

.param tclk=156.25n lsb=2.34375m
.param x1=-460.0 x2=-255.3 x3=-0.5 x4=0.5 x5=255.2 x6=460.0 xt=0.5

* SEQUENCE
* Times in clock cycles. Every release falls at the same clock phase, so each first conversion starts
* lag cycles after its release. The second and third releases are fixed from the first, which leaves
* 14.5 - lag cycles of power-down between the modes.
.param rel1=6.4 lag=4.6
.param start1={rel1+lag} rel2={rel1+208} rel3={rel2+80}
.param start2={rel2+lag} start3={rel3+lag}
.param pd1={start1+193.5} pd2={start2+65.5} tend={(start3+65)*tclk}

* INPUTS
* A DC input changes in cycle 2 of its conversion, so that it has settled at the opening and stays
* still through the decisions and repeats of every conversion. The test input is set in power-down.
.param d1={(start1+34)*tclk} d2={(start1+66)*tclk} d3={(start1+98)*tclk} d4={(start1+130)*tclk} d5={(start1+162)*tclk}
.param dtest={(pd1+1)*tclk}
Vsrcp SRCP 0 pwl(0 {vcm+x1*lsb/2} {d1} {vcm+x1*lsb/2} {d1+10n} {vcm+x2*lsb/2} {d2} {vcm+x2*lsb/2} {d2+10n} {vcm+x3*lsb/2} {d3} {vcm+x3*lsb/2} {d3+10n} {vcm+x4*lsb/2} {d4} {vcm+x4*lsb/2} {d4+10n} {vcm+x5*lsb/2} {d5} {vcm+x5*lsb/2} {d5+10n} {vcm+x6*lsb/2} {dtest} {vcm+x6*lsb/2} {dtest+10n} {vcm+xt*lsb/2})
Vsrcn SRCN 0 pwl(0 {vcm-x1*lsb/2} {d1} {vcm-x1*lsb/2} {d1+10n} {vcm-x2*lsb/2} {d2} {vcm-x2*lsb/2} {d2+10n} {vcm-x3*lsb/2} {d3} {vcm-x3*lsb/2} {d3+10n} {vcm-x4*lsb/2} {d4} {vcm-x4*lsb/2} {d4+10n} {vcm-x5*lsb/2} {d5} {vcm-x5*lsb/2} {d5+10n} {vcm-x6*lsb/2} {dtest} {vcm-x6*lsb/2} {dtest+10n} {vcm-xt*lsb/2})
Rsrcp SRCP VINP 500
Rsrcn SRCN VINN 500

* POWER-DOWN
* three releases between clock edges, with the mode set one cycle after each assertion
Vpd PD 0 pwl(0 {vdd} {rel1*tclk} {vdd} {rel1*tclk+0.2n} 0 {pd1*tclk} 0 {pd1*tclk+0.2n} {vdd} {rel2*tclk} {vdd} {rel2*tclk+0.2n} 0 {pd2*tclk} 0 {pd2*tclk+0.2n} {vdd} {rel3*tclk} {vdd} {rel3*tclk+0.2n} 0)

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vref VREF 0 {vref}

* MODE
* normal conversions, then test mode on C8 (CAP_SEL 0) and on C4 (CAP_SEL 4)
Vtesten TEST_EN 0 pwl(0 0 {(pd1+1)*tclk} 0 {(pd1+1)*tclk+0.2n} {vdd})
Vcapsel2 CAP_SEL2 0 pwl(0 0 {(pd2+1)*tclk} 0 {(pd2+1)*tclk+0.2n} {vdd})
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

* SIMULATOR
* as in the convert testbench: KLU, and a 5 ns step that is also the maximum step
.option klu
.tran 5n {tend}

.control
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(xadc.topp) v(xadc.topn) v(q) v(sample) v(clk) v(drdy) v(ovr) v(tph) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
linearize
wrdata agree_waves.txt v(srcp) v(srcn) v(xadc.topp) v(xadc.topn) v(q) v(sample) v(clk) v(drdy) v(ovr) v(tph) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end

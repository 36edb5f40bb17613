RUMLE powerdown: supply current with PD asserted and CLK running, controller as its routed netlist of kit cells
.param vdd=1.8 vref=1.2 vcm=0.9
.param tclk=156.25n
.include analog/rumle_analog.sp
.include build/flow/rumle_ctrl.sp

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vref VREF 0 {vref}

* INPUTS
* held at the input common mode through the source resistance
Vcm SRC 0 {vcm}
Rsrcp SRC VINP 500
Rsrcn SRC VINN 500
Vpd PD 0 {vdd}
Vclk CLK 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})

* CONVERTER
Xadc VINP VINN VREF PD SAMPLE CLKC AP9 AP8 AP7 AP6 AP5
+ AP4 AP3 AP2 AP1 AP0 BP9 BP8 BP7 BP6 BP5 BP4 BP3
+ BP2 BP1 BP0 AN9 AN8 AN7 AN6 AN5 AN4 AN3 AN2 AN1
+ AN0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 Q
+ QB RSTN VDDD_SW DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DRDY OVR TPH VDDA 0 VDDD 0
+ rumle_analog

* CONTROLLER
* routed by the stock flow on sky130hd, behind the header on VDDD_SW
Xctrl CLK RSTN 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 Q
+ QB SAMPLE CLKC AP9 AP8 AP7 AP6 AP5 AP4 AP3 AP2 AP1
+ AP0 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 AN9
+ AN8 AN7 AN6 AN5 AN4 AN3 AN2 AN1 AN0 BN9 BN8 BN7
+ BN6 BN5 BN4 BN3 BN2 BN1 BN0 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY OVR TPH
+ VDDD_SW 0 rumle_ctrl

* CURRENT
* averaged over ten clock cycles after the first microsecond
.meas tran ivdda avg i(Vdda) from=1u to={1u+10*tclk}
.meas tran ivddd avg i(Vddd) from=1u to={1u+10*tclk}
.meas tran ivref avg i(Vref) from=1u to={1u+10*tclk}
.meas tran rail_v avg v(VDDD_SW) from=1u to={1u+10*tclk}
* Each pin counts by its magnitude: the clock input leaks into the unpowered controller and back out
* through VDDD, which would otherwise cancel part of the other pins' current.
.meas tran i_ua param='(abs(ivdda)+abs(ivddd)+abs(ivref))*1e6'

.save vdda#branch vddd#branch vref#branch v(vddd_sw)
* KLU takes this deck, with its few thousand kit-cell devices, in a third of the time, with the same current.
.option klu
.tran 5n 2.6u
.end

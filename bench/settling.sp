RUMLE DAC settling testbench: C8 half steps on both sides and the test-mode swap at 45% CLK duty
.param vdd=1.8 vref=1.2 vcm=0.9
.param lsb=2.34375m
.param tclk=156.25n
.param thigh=70.3n
.param tdown=200n
.param tup=2.7u
.param tsettle=2u
.param tctrl=8n

.include analog/rumle_cdac.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vref vref 0 {vref}
Vcm cm 0 {vcm}

* LOGIC
* CLK rises at tdown and tup, and each step is read at the following falling edge. The steps start
* tctrl after the rising edge, the share of the high phase that the controller's clock tree, flops,
* clock gates and output buffers may take.
Vone one 0 {vdd}
Vzero zero 0 0
Va8p a8p 0 pwl(0 {vdd} {tdown+tctrl} {vdd} {tdown+tctrl+0.2n} 0 {tup+tctrl} 0 {tup+tctrl+0.2n} {vdd})
Vb8n b8n 0 pwl(0 0 {tdown+tctrl} 0 {tdown+tctrl+0.2n} {vdd} {tup+tctrl} {vdd} {tup+tctrl+0.2n} 0)

* DAC SIDES
Xdacp topp one a8p one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero vref vdda 0 rumle_cdac
Xdacn topn one one one one one one one one one one zero b8n zero zero zero zero zero zero zero zero zero vref vdda 0 rumle_cdac

* TEST SWAP
* A second pair of sides, swapped at tdown + tctrl as well. The P side samples with C8 at VREF on
* both halves and the lower caps and the dummy at 0, and the two groups change places at the swap.
* The N side stays in its reset state. The controller swaps at the edge that starts cycle 7 and
* compares first in the low phase of cycle 11.
Vswaphi swaphi 0 pwl(0 {vdd} {tdown+tctrl} {vdd} {tdown+tctrl+0.2n} 0)
Vswaplo swaplo 0 pwl(0 0 {tdown+tctrl} 0 {tdown+tctrl+0.2n} {vdd})
Xswapp swapp swaplo swaphi swaplo swaplo swaplo swaplo swaplo swaplo swaplo swaplo swaplo swaphi swaplo swaplo swaplo swaplo swaplo swaplo swaplo swaplo zero vref vdda 0 rumle_cdac
Xswapn swapn one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero vref vdda 0 rumle_cdac

* SWITCHES IN HOLD
* sampling switch of the bootstrap cell with its gate at VSSA, source fed from VCM through 500 ohm
Rinp cm inp 500
Rinn cm inn 500
Xswp topp 0 inp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xswn topn 0 inn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Rswapinp cm swapinp 500
Rswapinn cm swapinn 500
Xswapswp swapp 0 swapinp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xswapswn swapn 0 swapinn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16

* The hold phase starts at VCM. Without it the operating point leaves the floating top plates near
* VSSA and the C8 step forward-biases the switch junction.
.ic v(topp)={vcm} v(topn)={vcm} v(swapp)={vcm} v(swapn)={vcm}

* COMPARATOR LOAD
* input pair gate (4 x 0.5 um) and 40 um of met2 from the switch
Ccmpp topp 0 20f
Ccmpn topn 0 20f
Cswapcmpp swapp 0 20f
Cswapcmpn swapn 0 20f

.csparam treaddown={tdown+thigh}
.csparam tenddown={tdown+tsettle}
.csparam treadup={tup+thigh}
.csparam tendup={tup+tsettle}
.csparam vrefnom={vref}
.csparam tdown={tdown}
.csparam treadswap={tdown+4*tclk+thigh}
.csparam treadcycle7={tdown+thigh}

* tight tolerance because the figure is a fraction of a millivolt on a 0.3 V step
.option reltol=1e-5
.tran 0.1n 4.8u
.save v(topp) v(topn) v(swapp) v(swapn)

.control
run
let vdiff = v(topp) - v(topn)
meas tran vdown find vdiff at=$&treaddown
meas tran vdownend find vdiff at=$&tenddown
meas tran vup find vdiff at=$&treadup
meas tran vupend find vdiff at=$&tendup
let errdown = abs(vdown - vdownend) / 2.34375e-3
let errup = abs(vup - vupend) / 2.34375e-3

* TEST SWAP
let vswap = v(swapp) - v(swapn)
meas tran swapread find vswap at=$&treadswap
meas tran swapcycle7 find vswap at=$&treadcycle7
meas tran swapend find vswap at=$&tenddown
let errswap = abs(swapread - swapend) / 2.34375e-3
let errcycle7 = abs(swapcycle7 - swapend) / 2.34375e-3

* The C8 pull-down is faster than the pull-ups of the lower caps, so the P top plate dips at the
* swap. Below about -0.3 V the hold switch's junction would take charge off the plate.
meas tran swaplow min v(swapp) from=$&tdown to=$&treadcycle7

* WORST AT THE COMPARATOR EDGE
let errworst = errdown
if errup > errworst
  let errworst = errup
end
if errswap > errworst
  let errworst = errswap
end
* A C8 half is a quarter of the side, so the settled step is VREF/2 times alpha.
let alpha = (vupend - vdownend) / (vrefnom / 2)
echo "alpha = $&alpha"
echo "err_down_lsb = $&errdown"
echo "err_up_lsb = $&errup"
echo "err_swap_lsb = $&errswap"
echo "err_swap_cycle7_lsb = $&errcycle7"
echo "swap_low_v = $&swaplow"
echo "err_lsb = $&errworst"
.endc
.end

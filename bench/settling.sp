RUMLE DAC settling testbench: C8 half steps on both sides at 45% CLK duty
.param vdd=1.8 vref=1.2 vcm=0.9
.param lsb=2.34375m
.param thigh=70.3n
.param tdown=200n
.param tup=2.7u
.param tsettle=2u

.include analog/rumle_cdac.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vref vref 0 {vref}
Vcm cm 0 {vcm}

* LOGIC
* Each step starts at a CLK rising edge and is read at the following falling edge.
Vone one 0 {vdd}
Vzero zero 0 0
Va8p a8p 0 pwl(0 {vdd} {tdown} {vdd} {tdown+0.2n} 0 {tup} 0 {tup+0.2n} {vdd})
Vb8n b8n 0 pwl(0 0 {tdown} 0 {tdown+0.2n} {vdd} {tup} {vdd} {tup+0.2n} 0)

* DAC SIDES
Xdacp topp one a8p one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero vref vdda 0 rumle_cdac
Xdacn topn one one one one one one one one one one zero b8n zero zero zero zero zero zero zero zero zero vref vdda 0 rumle_cdac

* SWITCHES IN HOLD
* sampling switch of the bootstrap cell with its gate at VSSA, source fed from VCM through 500 ohm
Rinp cm inp 500
Rinn cm inn 500
Xswp topp 0 inp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xswn topn 0 inn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16

* The hold phase starts at VCM. Without it the operating point leaves the floating top plates near
* VSSA and the C8 step forward-biases the switch junction.
.ic v(topp)={vcm} v(topn)={vcm}

* COMPARATOR LOAD
* input pair gate (4 x 0.5 um) and 40 um of met2 from the switch
Ccmpp topp 0 20f
Ccmpn topn 0 20f

.csparam treaddown={tdown+thigh}
.csparam tenddown={tdown+tsettle}
.csparam treadup={tup+thigh}
.csparam tendup={tup+tsettle}
.csparam vrefnom={vref}

* tight tolerance because the figure is a fraction of a millivolt on a 0.3 V step
.option reltol=1e-5
.tran 0.1n 4.8u
.save v(topp) v(topn)

.control
run
let vdiff = v(topp) - v(topn)
meas tran vdown find vdiff at=$&treaddown
meas tran vdownend find vdiff at=$&tenddown
meas tran vup find vdiff at=$&treadup
meas tran vupend find vdiff at=$&tendup
let errdown = abs(vdown - vdownend) / 2.34375e-3
let errup = abs(vup - vupend) / 2.34375e-3
let errworst = errdown
if errup > errdown
  let errworst = errup
end
* A C8 half is a quarter of the side, so the settled step is VREF/2 times alpha.
let alpha = (vupend - vdownend) / (vrefnom / 2)
echo "alpha = $&alpha"
echo "err_down_lsb = $&errdown"
echo "err_up_lsb = $&errup"
echo "err_lsb = $&errworst"
.endc
.end

RUMLE sampler: core and both DACs in reset, 32 held samples of the 93.75 kHz sine
.param vdd=1.8 vref=1.2 vcm=0.9

* SUPPLIES
Vdda vdda 0 {vdd}
Vref vref 0 {vref}

* INPUT SINE
* 2.0 Vpp differential, 15 cycles in the 32 conversion periods
Vsrcp srcp 0 dc {vcm} sin({vcm} 0.5 93.75k 0 0 0)
Vsrcn srcn 0 dc {vcm} sin({vcm} -0.5 93.75k 0 0 0)
Rsrcp srcp vinp 500
Rsrcn srcn vinn 500

* CONTROLS
* SAMPLE high for cycles 0 to 5 of every 5 us period, so the switch opens at 937.5 ns
Vsample sample 0 pulse(0 {vdd} 0 0.2n 0.2n 937.2n 5u)
Vclkc clkc 0 {vdd}
Vpd pd 0 0
Vone one 0 {vdd}
Vzero zero 0 0

* CORE, LATCH AND DACS
Xcore vinp vinn topp topn sample clkc pd outp outn vdda 0 rumle_core
Xlatch outn outp q qb vdda 0 rumle_srlatch
Xdacp topp one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero pd vref vdda 0 rumle_cdac
Xdacn topn one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero pd vref vdda 0 rumle_cdac
.ic v(q)=0 v(qb)={vdd}

* RON PROBE
* A spare switch on the same SAMPLE carries about 9 mV across it at one input level per period
* (0.3 to 1.5 V in 0.1 V steps, changed in the hold phase).
Vlevel level 0 pwl(0 0.3 3u 0.3 3.01u 0.4 8u 0.4 8.01u 0.5 13u 0.5 13.01u 0.6 18u 0.6 18.01u 0.7
+ 23u 0.7 23.01u 0.8 28u 0.8 28.01u 0.9 33u 0.9 33.01u 1.0 38u 1.0 38.01u 1.1 43u 1.1 43.01u 1.2
+ 48u 1.2 48.01u 1.3 53u 1.3 53.01u 1.4 58u 1.4 58.01u 1.5)
Vstep above level 100m
Rprobein level ronin 500
Rprobeout above ronout 500
Xprobe ronin ronout sample pd vdda 0 rumle_bootstrap

* The on-resistance is read from a few millivolts, so the default reltol of 1e-3 is too coarse.
.option reltol=1e-4

* Gear integration to avoid the trapezoidal ringing that alternates on every other step.
.option method=gear

* Device bypass skips the gates and drivers of both DACs, which never switch here. KLU is not used,
* because with it the run was still going after nine times as long.
.option bypass=1

* Every net of the core's devices, for the terminal voltages. The stress file is written with
* the simulator's own time steps, which resolve the sub-nanosecond peaks at each switch edge.
* Between the edges every saved net is held or follows the sine, so a 50 ns maximum step is enough.
.control
set wr_singlescale
set wr_vecnames
save v(topp) v(topn) v(ronin) v(ronout) v(above)
save v(vinp) v(vinn) v(sample) v(clkc) v(pd) v(outp) v(outn) v(vdda)
save v(xcore.xswp.sampleb) v(xcore.xswp.track) v(xcore.xswp.nor1) v(xcore.xswp.hold) v(xcore.xswp.delay1) v(xcore.xswp.delayed) v(xcore.xswp.ground) v(xcore.xswp.nor2) v(xcore.xswp.top) v(xcore.xswp.bottom) v(xcore.xswp.gate) v(xcore.xswp.cascode) v(xcore.xswp.boost)
save v(xcore.xswn.sampleb) v(xcore.xswn.track) v(xcore.xswn.nor1) v(xcore.xswn.hold) v(xcore.xswn.delay1) v(xcore.xswn.delayed) v(xcore.xswn.ground) v(xcore.xswn.nor2) v(xcore.xswn.top) v(xcore.xswn.bottom) v(xcore.xswn.gate) v(xcore.xswn.cascode) v(xcore.xswn.boost)
save v(xcore.xcmp.gn) v(xcore.xcmp.eval) v(xcore.xcmp.rst) v(xcore.xcmp.dp) v(xcore.xcmp.dn) v(xcore.xcmp.tail) v(xcore.xcmp.ln) v(xcore.xcmp.lp) v(xcore.xcmp.bn) v(xcore.xcmp.bp) v(xcore.xcmp.xpair.src)
tran 1n 157u 0 50n
wrdata sampler_held.txt v(topp) v(topn)
wrdata sampler_ron.txt v(ronin) v(ronout) v(above)
wrdata sampler_stress.txt v(topp) v(topn) v(vinp) v(vinn) v(sample) v(clkc) v(pd) v(outp) v(outn) v(vdda)
+ v(xcore.xswp.sampleb) v(xcore.xswp.track) v(xcore.xswp.nor1) v(xcore.xswp.hold) v(xcore.xswp.delay1) v(xcore.xswp.delayed) v(xcore.xswp.ground) v(xcore.xswp.nor2) v(xcore.xswp.top) v(xcore.xswp.bottom) v(xcore.xswp.gate) v(xcore.xswp.cascode) v(xcore.xswp.boost)
+ v(xcore.xswn.sampleb) v(xcore.xswn.track) v(xcore.xswn.nor1) v(xcore.xswn.hold) v(xcore.xswn.delay1) v(xcore.xswn.delayed) v(xcore.xswn.ground) v(xcore.xswn.nor2) v(xcore.xswn.top) v(xcore.xswn.bottom) v(xcore.xswn.gate) v(xcore.xswn.cascode) v(xcore.xswn.boost)
+ v(xcore.xcmp.gn) v(xcore.xcmp.eval) v(xcore.xcmp.rst) v(xcore.xcmp.dp) v(xcore.xcmp.dn) v(xcore.xcmp.tail) v(xcore.xcmp.ln) v(xcore.xcmp.lp) v(xcore.xcmp.bn) v(xcore.xcmp.bp) v(xcore.xcmp.xpair.src)
.endc
.end

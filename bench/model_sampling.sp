RUMLE model block run: held samples of the 93.75 kHz sine on the core loaded by both DACs
* The model command puts the corner's header and cells in place of the first two includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND CONTROLS
* SAMPLE high for cycles 0 to 5 of each 5 us period after one period of hold, so that the bootstrap
* capacitors start charged. The switches open at 5 us and every 5 us after.
Vdda vdda 0 {vdd}
Vref vref 0 {vref}
Vsample sample 0 pulse(0 {vdd} 4.0625u 0.2n 0.2n 937.3n 5u)
Vclkc clkc 0 {vdd}
Vpd pd 0 0
Vone one 0 {vdd}
Vzero zero 0 0

* INPUT SINE
* 2.0 Vpp differential. The sixteen openings fall on sixteen phases 1/32 of a cycle apart.
Vsrcp srcp 0 dc {vcm} sin({vcm} 0.5 93.75k 0 0 0)
Vsrcn srcn 0 dc {vcm} sin({vcm} -0.5 93.75k 0 0 0)
Rsrcp srcp vinp 500
Rsrcn srcn vinn 500

* CORE, LATCH AND BOTH DACS IN THE RESET STATE
Xcore vinp vinn topp topn sample clkc pd outp outn vdda 0 rumle_core
Xlatch outn outp q qb vdda 0 rumle_srlatch
Xdacp topp one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero pd vref vdda 0 rumle_cdac
Xdacn topn one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero pd vref vdda 0 rumle_cdac
Cwop outp 0 3f
Cwon outn 0 3f
.ic v(q)=0 v(qb)={vdd}

* As in the sampler bench: a tight reltol for microvolt errors, gear against trapezoidal ringing,
* and device bypass for the gates and drivers of both DACs, which never switch here.
.option reltol=1e-4
.option method=gear
.option bypass=1

.control
save v(topp) v(topn) v(sample)
tran 1n 80.2u 0 50n
set wr_vecnames
set wr_singlescale
wrdata sampling_held.txt v(topp) v(topn) v(sample)
quit
.endc
.end

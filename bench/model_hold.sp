RUMLE model block run: top-plate capacitance, attenuation and input coupling of the core and both DACs in hold
* The model command puts the corner's header and cells in place of the first two includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND CONTROLS
* SAMPLE low holds both switches open, and CLKC high keeps the comparator in reset.
Vdda vdda 0 {vdd}
Vref vref 0 dc {vref} ac 0
Vsample sample 0 0
Vclkc clkc 0 {vdd}
Vpd pd 0 0
Vone one 0 {vdd}
Vzero zero 0 0

* INPUTS AND CURRENT PROBES
Vsrcp srcp 0 dc {vcm} ac 0
Vsrcn srcn 0 dc {vcm} ac 0
Rsrcp srcp vinp 500
Rsrcn srcn vinn 500
Iprobep 0 topp dc 0 ac 0
Iproben 0 topn dc 0 ac 0

* CORE, LATCH AND BOTH DACS IN THE RESET STATE
Xcore vinp vinn topp topn sample clkc pd outp outn vdda 0 rumle_core
Xlatch outn outp q qb vdda 0 rumle_srlatch
Xdacp topp one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero pd vref vdda 0 rumle_cdac
Xdacn topn one one one one one one one one one one zero zero zero zero zero zero zero zero zero zero pd vref vdda 0 rumle_cdac
Cwop outp 0 3f
Cwon outn 0 3f
.nodeset v(topp)={vcm} v(topn)={vcm} v(q)=0 v(qb)={vdd}

* At 100 kHz the top plates are 160 kohm, far below the open switches and far above the drivers.
.control
let omega = 2*pi*100e3
set omega = $&omega

* VREF on every A half, which is half of each array
alter @vref[acmag] = 1
ac lin 1 100k 100k
let share_p = real(v(topp))
let share_n = real(v(topn))
echo share_p = $&share_p > hold.txt
echo share_n = $&share_n >> hold.txt
alter @vref[acmag] = 0

* one ampere into each top plate in turn
alter @iprobep[acmag] = 1
ac lin 1 100k 100k
let c_total_p = -1/($omega*imag(v(topp)))
echo c_total_p_f = $&c_total_p >> hold.txt
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac lin 1 100k 100k
let c_total_n = -1/($omega*imag(v(topn)))
echo c_total_n_f = $&c_total_n >> hold.txt
alter @iproben[acmag] = 0

* each input in turn, against the switch's own terminal
alter @vsrcp[acmag] = 1
ac lin 1 100k 100k
let feed_p = real(v(topp)/v(vinp))
echo feed_p = $&feed_p >> hold.txt
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 1
ac lin 1 100k 100k
let feed_n = real(v(topn)/v(vinn))
echo feed_n = $&feed_n >> hold.txt
quit
.endc
.end

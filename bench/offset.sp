RUMLE comparator offset testbench: trip point of the core's comparator on a slow differential ramp
.param vdd=1.8 vref=1.2 vcm=0.9
.param period=156.25n
.param tstart=20n
.param dstart=-36m
.param dstep=2m
.param decisions=37

.include analog/rumle_srlatch.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK, SAMPLE AND POWER-DOWN
Vclkc clkc 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {period/2-0.2n} {period})
Vpd pd 0 0
Vsample sample 0 0

* SWITCH INPUTS
Vvin vin 0 {vcm}
Rvinp vin vinp 500
Rvinn vin vinn 500

* RAMP
* The differential input on the top plates rises by dstep from one decision to the next, from dstart
* at the first. Each side is the 9.5 pF DAC side fed through 500 ohm (4.75 ns).
Vrampp rampp 0 pwl(0 {vcm+dstart/2} {tstart} {vcm+dstart/2} {tstart+decisions*period} {vcm+(dstart+decisions*dstep)/2})
Vrampn rampn 0 pwl(0 {vcm-dstart/2} {tstart} {vcm-dstart/2} {tstart+decisions*period} {vcm-(dstart+decisions*dstep)/2})
Rrampp rampp topp 500
Rrampn rampn topn 500
Xdacp topp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacn topn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

* DEVICE UNDER TEST
Xcore vinp vinn topp topn sample clkc pd outp outn vdd 0 rumle_core
Xlat outn outp q qb vdd 0 rumle_srlatch

* comparator outputs to the SR latch, 30 um of met1
Cwop outp 0 3f
Cwon outn 0 3f

* The first decision that finds TOPP higher sets Q, so Q starts low.
.ic v(q)=0 v(qb)={vdd} v(topp)={vcm+dstart/2} v(topn)={vcm-dstart/2}

.control
save v(vdd) v(q)

* COARSE RAMP
* 2 mV a decision over +/-36 mV. Steps above 0.1 ns shift the trip point by more than 1 mV.
tran 0.1n 5.9u

* Decision k sees dstart + k dstep. A Q that is already set by the first decision, or never set,
* leaves tflip without a value and fails the run: the offset is then outside the ramp.
let vhalf = 0.5*v(vdd)[0]
let period = 156.25e-9
let tstart = 20e-9
let dstart = -36e-3
let dstep = 2e-3
let t_after_first = tstart + 0.5*period
meas tran tflip when v(q)=$&vhalf rise=1 from=$&t_after_first
let k = floor((tflip - tstart)/period)

* FINE RAMP
* 0.25 mV a decision from 0.5 mV below the last coarse input that left Q low, over 3 mV
let fine_start = dstart + (k - 1)*dstep - 0.5e-3
let fine_step = 0.25e-3
alterparam dstart = $&fine_start
alterparam dstep = 0.25m
alterparam decisions = 13
reset
tran 0.1n 2.2u

* TRIP POINT
* Half a fine step below the first input that sets Q. The coarse figures stay in the first plot.
let vhalf = tran1.vhalf
let t_after_first = tran1.t_after_first
meas tran tflip_fine when v(q)=$&vhalf rise=1 from=$&t_after_first
let k_fine = floor((tflip_fine - tran1.tstart)/tran1.period)
let offset_mv = 1e3*(tran1.fine_start + (k_fine - 0.5)*tran1.fine_step)
echo offset_mv = $&offset_mv
quit
.endc
.end

RUMLE comparator offset testbench: trip points of the core's comparator on slow differential ramps up and down
.param vdd=1.8 vref=1.2 vcm=0.9
.param period=156.25n
.param tstart=20n
.param dstart=-36m
.param dstep=2m
.param decisions=37
.param qstart=0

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
* The differential input on the top plates moves by dstep from one decision to the next, from dstart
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

* Q starts opposite to the decisions that the ramp will take first: low on the way up, high on the
* way down. A ramp that starts beyond the trip point then leaves no edge to measure and fails the run.
.ic v(q)={qstart*vdd} v(qb)={(1-qstart)*vdd} v(topp)={vcm+dstart/2} v(topn)={vcm-dstart/2}

.control
save v(vdd) v(q)
let period = 156.25e-9
let tstart = 20e-9
let t_after_first = tstart + 0.5*period

* COARSE RAMP UP
* 2 mV a decision over +/-36 mV. Steps above 0.1 ns shift the trip point by more than 1 mV.
tran 0.1n 5.9u

* Decision k sees dstart + k dstep, so the first decision that sets Q names the bracket.
let vhalf = 0.5*v(vdd)[0]
meas tran tflip when v(q)=$&vhalf rise=1 from=$&t_after_first
let k = floor((tflip - tstart)/period)
let medium_start = -36e-3 + (k - 1)*2e-3 - 0.5e-3

* MEDIUM RAMP UP
* 0.25 mV a decision from 0.5 mV below the last coarse input that left Q low, over 3 mV
alterparam dstart = $&medium_start
alterparam dstep = 0.25m
alterparam decisions = 13
reset
tran 0.1n 2.2u
meas tran tflip when v(q)=$&tran1.vhalf rise=1 from=$&t_after_first
let k = floor((tflip - tstart)/period)
let fine_start = tran1.medium_start + (k - 1)*0.25e-3 - 40e-6

* FINE RAMP UP
* 20 uV a decision from 40 uV below the last medium input that left Q low, over 0.32 mV. The fine
* runs stop at 2.6 us, because ngspice ended runs of 2.7 and 2.75 us with "timestep too small" at
* their last point.
alterparam dstart = $&fine_start
alterparam dstep = 20u
alterparam decisions = 17
reset
tran 0.1n 2.6u
meas tran tflip when v(q)=$&tran1.vhalf rise=1 from=$&t_after_first
let k = floor((tflip - tstart)/period)
let trip = tran2.fine_start + (k - 0.5)*20e-6
let delay = tflip - tstart - k*period
let medium_start = trip + 1.5e-3

* MEDIUM RAMP DOWN
* -0.25 mV a decision from 1.5 mV above the up-ramp trip point, with Q high
alterparam dstart = $&medium_start
alterparam dstep = -0.25m
alterparam decisions = 13
alterparam qstart = 1
reset
tran 0.1n 2.2u
meas tran tflip when v(q)=$&tran1.vhalf fall=1 from=$&t_after_first
let k = floor((tflip - tstart)/period)
let fine_start = tran3.medium_start - (k - 1)*0.25e-3 + 40e-6

* FINE RAMP DOWN
alterparam dstart = $&fine_start
alterparam dstep = -20u
alterparam decisions = 17
reset
tran 0.1n 2.6u
meas tran tflip when v(q)=$&tran1.vhalf fall=1 from=$&t_after_first
let k = floor((tflip - tstart)/period)
let trip = tran4.fine_start - (k - 0.5)*20e-6
let delay = tflip - tstart - k*period

* TRIP POINTS
* Each is half a fine step short of the first input that changes Q, rounded to 0.1 uV so that equal
* trip points give a hysteresis of exactly 0. Hysteresis is positive when the comparator favours its
* last decision. The delay runs from the falling CLKC edge to Q at the decision that tripped, the
* slowest one that a ramp meets.
let offset_mv = floor(1e7*tran3.trip + 0.5)/1e4
let offset_down_mv = floor(1e7*tran5.trip + 0.5)/1e4
let hysteresis_mv = offset_mv - offset_down_mv
let trip_delay_ns = 1e9*tran3.delay
if tran5.delay > tran3.delay
  let trip_delay_ns = 1e9*tran5.delay
end
echo offset_mv = $&offset_mv
echo offset_down_mv = $&offset_down_mv
echo hysteresis_mv = $&hysteresis_mv
echo trip_delay_ns = $&trip_delay_ns
quit
.endc
.end

RUMLE comparator noise: the latch's response to charge on the integrating and latch nodes over one evaluation
* The comparator command and the model's block runs put the corner's header and cells in place of
* the first two includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param lsb=2.34375m
.param dv={0.1*lsb}
.param period=156.25n
.param tstart=5n

* The charge moves the read by a few microvolts early in the evaluation, so every run is solved far
* more tightly than the default.
.options reltol=1e-5

* SUPPLY, CLOCK, SAMPLE AND POWER-DOWN
* SAMPLE stays low, so both switches are open, and CLKC falls at tstart.
Vdd vdd 0 {vdd}
Vclkc clkc 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {period/2-0.2n} {period})
Vpd pd 0 0
Vsample sample 0 0
Vvin vin 0 {vcm}
Rvinp vin vinp 500
Rvinn vin vinn 500

* HELD INPUT
* 0.1 LSB on the 9.5 pF DAC sides. The 100 Mohm feeds only set the DC level, and the step sources
* in series add a second 0.1 LSB for the gain.
Vheldp heldp 0 {vcm+dv/2}
Vheldn heldn 0 {vcm-dv/2}
Vstepp steppedp heldp 0
Vstepn heldn steppedn 0
Rheldp steppedp topp 100meg
Rheldn steppedn topn 100meg
Xdacp topp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacn topn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

* CORE AND LATCH
Xcore vinp vinn topp topn sample clkc pd outp outn vdd 0 rumle_core
Xlatch outn outp q qb vdd 0 rumle_srlatch
Cwop outp 0 3f
Cwon outn 0 3f
.ic v(q)=0 v(qb)={vdd}

* CHARGE
* Equal and opposite charges on the two nodes of a pair, so that the latch reads only the
* differential sensitivity. Each pulse carries its amplitude times 10 ps.
Iinjdp 0 xcore.xcmp_dp pulse(0 0 1 5p 5p 5p 1)
Iinjdn xcore.xcmp_dn 0 pulse(0 0 1 5p 5p 5p 1)
Iinjlp 0 xcore.xcmp_lp pulse(0 0 1 5p 5p 5p 1)
Iinjln xcore.xcmp_ln 0 pulse(0 0 1 5p 5p 5p 1)

.control
set wr_singlescale
set wr_vecnames
save v(clkc) v(vdd) v(topp) v(topn) v(xcore.xcmp_dp) v(xcore.xcmp_dn) v(xcore.xcmp_lp) v(xcore.xcmp_ln)
save v(xcore.xcmp_xpair_src) v(xcore.xcmp_eval)

* REFERENCE
* The read instant is where the latch difference first reaches 30 mV, still on its exponential
* growth, and every later run is read there.
tran 10p 35n
let vhalf = 0.5*v(vdd)[0]
let dl = v(xcore.xcmp_lp) - v(xcore.xcmp_ln)
let size = abs(dl)
meas tran tfall when v(clkc)=$&vhalf fall=1
meas tran tread when size=30m rise=1
set tread_s = "$&tread"
wrdata noise_reference.txt v(vdd) v(topp) v(topn) v(xcore.xcmp_dp) v(xcore.xcmp_dn) v(xcore.xcmp_lp) v(xcore.xcmp_ln) v(xcore.xcmp_xpair_src) v(xcore.xcmp_eval)
set tfall_s = "$&tfall"
let tstop = tread + 0.5e-9
set tstop_s = "$&tstop"

* Every later run stops at the same time, so the reference is run again to that stop.
tran 10p $tstop_s
let dl = v(xcore.xcmp_lp) - v(xcore.xcmp_ln)
meas tran dref find dl at=$tread_s
set dref_s = "$&dref"

* INPUT STEP
* The same run with the differential input doubled gives the gain from input to latch difference.
setplot const
let step_v = @vheldp[dc] - @vheldn[dc]
let half_step = step_v/2
alter vstepp dc = $&half_step
alter vstepn dc = $&half_step
tran 10p $tstop_s
let dl = v(xcore.xcmp_lp) - v(xcore.xcmp_ln)
meas tran ddoubled find dl at=$tread_s
let rise_v = ddoubled - $dref_s
echo tfall_s = $tfall_s > noise_read.txt
echo tread_s = $tread_s >> noise_read.txt
echo reference_v = $dref_s >> noise_read.txt
echo input_v = $&step_v >> noise_read.txt
echo step_response_v = $&rise_v >> noise_read.txt
alter vstepp dc = 0
alter vstepn dc = 0

* CHARGE AT EACH INSTANT
* 2 aC a node every 0.4 ns from CLKC falling to the read instant, once on DP and DN and once on LP
* and LN. Each line of noise_charge.txt holds the instant and the change of the latch difference.
setplot const
let charge = 2e-18
let amplitude = charge/10e-12
let instant = $tfall_s
let last = $tread_s
let instant_step = 0.4e-9
echo charge_c = $&charge >> noise_read.txt
while instant < last
  alter @iinjdp[pulse] = [ 0 $&amplitude $&instant 5p 5p 5p 1 ]
  alter @iinjdn[pulse] = [ 0 $&amplitude $&instant 5p 5p 5p 1 ]
  tran 10p $tstop_s
  let dl = v(xcore.xcmp_lp) - v(xcore.xcmp_ln)
  meas tran dk find dl at=$tread_s
  let change_d = dk - $dref_s
  set change_d_s = "$&change_d"
  alter @iinjdp[pulse] = [ 0 0 1 5p 5p 5p 1 ]
  alter @iinjdn[pulse] = [ 0 0 1 5p 5p 5p 1 ]
  alter @iinjlp[pulse] = [ 0 $&amplitude $&instant 5p 5p 5p 1 ]
  alter @iinjln[pulse] = [ 0 $&amplitude $&instant 5p 5p 5p 1 ]
  tran 10p $tstop_s
  let dl = v(xcore.xcmp_lp) - v(xcore.xcmp_ln)
  meas tran dk find dl at=$tread_s
  let change_l = dk - $dref_s
  alter @iinjlp[pulse] = [ 0 0 1 5p 5p 5p 1 ]
  alter @iinjln[pulse] = [ 0 0 1 5p 5p 5p 1 ]
  let centre = const.instant + 7.5e-12
  echo $&centre $change_d_s $&change_l >> noise_charge.txt
  setplot const
  let instant = instant + instant_step
  destroy all
end
quit
.endc
.end

RUMLE model block run: comparator input-referred noise of the core, estimated from .noise over its integration window
* The model command puts the corner's header and cells in place of the first two includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include analog/rumle_comparator.sp

* HOLD AND CLOCK
* SAMPLE stays low, so both switches are open, and CLKC falls at 20 ns.
.param lsb=2.34375m
.param dv={0.1*lsb}
.param period=156.25n
.param tstart=20n
Vdd vdd 0 {vdd}
Vclkc clkc 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {period/2-0.2n} {period})
Vpd pd 0 0
Vsample sample 0 0
Vvin vin 0 {vcm}
Rvinp vin vinp 500
Rvinn vin vinn 500

* HELD INPUT
* 0.1 LSB on the 9.5 pF DAC sides. The 100 Mohm feeds only set the DC level.
Vtopp srcp 0 {vcm+dv/2}
Vtopn srcn 0 {vcm-dv/2}
Rtopp srcp topp 100meg
Rtopn srcn topn 100meg
Xdacp topp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacn topn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

* CORE AND LATCH
Xcore vinp vinn topp topn sample clkc pd outp outn vdd 0 rumle_core
Xlatch outn outp q qb vdd 0 rumle_srlatch
Cwop outp 0 3f
Cwon outn 0 3f
.ic v(q)=0 v(qb)={vdd}

* NOISE COPY
* As in the comparator bench: the schematic's pair and tail switch, biased in turn at the middle of
* eight equal slices of the core's integration window. The drain feeds are noiseless.
Vnin nin 0 dc {vcm} ac 1
Vncm ncm 0 {vcm}
Vneval neval 0 {vdd}
Vndp ndpb 0 {vdd}
Vndn ndnb 0 {vdd}
Vntail ntail 0 0
Rndp ndpb ndp 1k noisy=0
Rndn ndnb ndn 1k noisy=0
Xnoise nin ncm ndp ndn ntail neval 0 rumle_comparator_pair

.control
save v(clkc) v(xcore.xcmp_lp) v(xcore.xcmp_ln) v(xcore.xcmp_tail) v(xcore.xcmp_dp) v(xcore.xcmp_dn) v(xcore.xcmp_eval)
save inoise_spectrum onoise_spectrum inoise_total onoise_total
tran 20p 100n

* INTEGRATION WINDOW
* From CLKC falling to the latch nodes leaving VDDA by 5%
let vhalf = 0.5*v(clkc)[0]
let vcm_end = 1.9*v(clkc)[0]
let outsum = v(xcore.xcmp_lp) + v(xcore.xcmp_ln)
meas tran tfall when v(clkc)=$&vhalf fall=1
meas tran tend when outsum=$&vcm_end fall=1
let window = tend - tfall
echo window_s = $&window > noise_window.txt

* BIAS AT EACH SLICE
let slices = 8
let vtail = vector(slices)
let vdp = vector(slices)
let vdn = vector(slices)
let veval = vector(slices)
let k = 0
while k < slices
  let tk = tfall + (k + 0.5)*window/slices
  meas tran vt_k find v(xcore.xcmp_tail) at=$&tk
  meas tran vp_k find v(xcore.xcmp_dp) at=$&tk
  meas tran vn_k find v(xcore.xcmp_dn) at=$&tk
  meas tran ve_k find v(xcore.xcmp_eval) at=$&tk
  let vtail[k] = vt_k
  let vdp[k] = vp_k
  let vdn[k] = vn_k
  let veval[k] = ve_k
  let k = k + 1
end

* NOISE AT EACH SLICE
set wr_vecnames
set wr_singlescale
set appendwrite
let k = 0
while k < slices
  let vt_k = vtail[k]
  let vp_k = vdp[k]
  let vn_k = vdn[k]
  let ve_k = veval[k]
  alter vntail dc = $&vt_k
  alter vndp dc = $&vp_k
  alter vndn dc = $&vn_k
  alter vneval dc = $&ve_k
  noise v(ndp,ndn) vnin dec 20 100k 100g
  setplot previous
  wrdata noise_spectra.txt inoise_spectrum onoise_spectrum
  setplot tran1
  let k = k + 1
end
quit
.endc
.end

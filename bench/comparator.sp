RUMLE comparator testbench: decisions on 0.1 LSB, integration-phase noise, energy, power-down leakage and device stress
.param vdd=1.8 vref=1.2 vcm=0.9
.param lsb=2.34375m
.param dv={0.1*lsb}
.param period=156.25n
.param tstart=20n

.include analog/rumle_comparator.sp
.include analog/rumle_srlatch.sp

* SUPPLIES
Vddp vddp 0 {vdd}
Vddn vddn 0 {vdd}
Vddl vddl 0 {vdd}

* CLOCK, SAMPLE AND POWER-DOWN
* SAMPLE stays low, so both switches of each core are open for the whole run.
Vclkc clkc 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {period/2-0.2n} {period})
Vpd pd 0 pwl(0 0 {tstart+2*period+period/4} 0 {tstart+2*period+period/4+0.2n} {vdd})
Vsample sample 0 0

* SWITCH INPUTS
Vvin vin 0 {vcm}
Rvinpp vin vinpp 500
Rvinpn vin vinpn 500
Rvinnp vin vinnp 500
Rvinnn vin vinnn 500

* HELD INPUTS
* Each top plate is the 9.5 pF DAC side. The 100 Mohm feed only sets the DC level (time constant 0.95 ms).
Vcp_p srcpp 0 {vcm+dv/2}
Vcp_n srcpn 0 {vcm-dv/2}
Rcp_p srcpp toppp 100meg
Rcp_n srcpn toppn 100meg
Xdacpp toppp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacpn toppn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

Vcn_p srcnp 0 {vcm-dv/2}
Vcn_n srcnn 0 {vcm+dv/2}
Rcn_p srcnp topnp 100meg
Rcn_n srcnn topnn 100meg
Xdacnp topnp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacnn topnn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

* DEVICES UNDER TEST
* positive input, Q must end high
Xcorep vinpp vinpn toppp toppn sample clkc pd outpp outnp vddp 0 rumle_core
Xlatp outnp outpp qp qbp vddl 0 rumle_srlatch
* negative input, Q must end low
Xcoren vinnp vinnn topnp topnn sample clkc pd outpn outnn vddn 0 rumle_core
Xlatn outnn outpn qn qbn vddl 0 rumle_srlatch

* WIRE LOADS
* comparator outputs to the SR latch, 30 um of met1
Cwop outpp 0 3f
Cwon outnp 0 3f
Cwnp outpn 0 3f
Cwnn outnn 0 3f

* SR latches start opposite to their expected decisions
.ic v(qp)=0 v(qbp)={vdd} v(qn)={vdd} v(qbn)=0

* NOISE COPY
* Devices are silent in transient, so the noise is an estimate from .noise. The transient gives the
* integration window, from CLKC falling to the latch nodes leaving VDDA by 5%, and the bias of the
* pair at the middle of eight equal slices of it. This copy of the pair and tail switch is set to
* each bias in turn, and its output noise is referred to the input by its low-frequency gain. The
* post script weights each spectrum by the response of an integrator over the window and adds the
* slices as 1/sigma^2 = sum(2 dt / S). Latch-phase noise is left out, and flicker noise below
* 100 kHz, slower than a conversion, is counted as offset. The 1 kohm drain feeds are noiseless.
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
save v(vddp) v(vddn) v(clkc) v(pd) v(qp) v(qn) i(vddp) i(vddn) i(vddl)
save v(toppp) v(toppn) v(outpp) v(outnp) v(topnp) v(topnn) v(outpn) v(outnn)
save v(xcorep.xcmp.gn) v(xcorep.xcmp.eval) v(xcorep.xcmp.rst) v(xcorep.xcmp.tail) v(xcorep.xcmp.xpair.src)
save v(xcorep.xcmp.dp) v(xcorep.xcmp.dn) v(xcorep.xcmp.lp) v(xcorep.xcmp.ln) v(xcorep.xcmp.bp) v(xcorep.xcmp.bn)
save v(xcoren.xcmp.gn) v(xcoren.xcmp.eval) v(xcoren.xcmp.rst) v(xcoren.xcmp.tail) v(xcoren.xcmp.xpair.src)
save v(xcoren.xcmp.dp) v(xcoren.xcmp.dn) v(xcoren.xcmp.lp) v(xcoren.xcmp.ln) v(xcoren.xcmp.bp) v(xcoren.xcmp.bn)
save inoise_spectrum onoise_spectrum inoise_total onoise_total
tran 20p 960n

* TRANSIENT FIGURES
* A wrong decision leaves Q unmoved, so trise_q or tfall_q fails and the run with it.
let vhigh = v(vddp)[0]
let vhalf = 0.5*vhigh
let vq_rise = 0.9*vhigh
let vq_fall = 0.1*vhigh
let vcm_end = 1.9*vhigh
let period = 156.25e-9
let tstart = 20e-9
let outsum = v(xcorep.xcmp.lp) + v(xcorep.xcmp.ln)
let t_at_pos = tstart + 0.5*period
let t_at_held = tstart + period - 1e-9
let t_charge_from = tstart + period
let t_charge_to = tstart + 2*period
let t_leak_from = tstart + 4*period
let t_leak_to = tstart + 6*period
meas tran tfall when v(clkc)=$&vhalf fall=1
meas tran tend when outsum=$&vcm_end fall=1
meas tran trise_q when v(qp)=$&vq_rise rise=1
meas tran tfall_q when v(qn)=$&vq_fall fall=1
meas tran q_pos find v(qp) at=$&t_at_pos
meas tran q_neg find v(qn) at=$&t_at_pos
meas tran q_pos_held find v(qp) at=$&t_at_held
meas tran q_neg_held find v(qn) at=$&t_at_held
meas tran charge_pos integ i(vddp) from=$&t_charge_from to=$&t_charge_to
meas tran charge_neg integ i(vddn) from=$&t_charge_from to=$&t_charge_to
meas tran ileak_cmp avg i(vddp) from=$&t_leak_from to=$&t_leak_to
meas tran ileak_latch avg i(vddl) from=$&t_leak_from to=$&t_leak_to

* The core's VDDA also feeds both open switches, so energy and leakage include them.
let t_int_ns = (tend - tfall)*1e9
let t_resolve_pos_ns = (trise_q - tfall)*1e9
let t_resolve_neg_ns = (tfall_q - tfall)*1e9
let t_resolve_ns = 0.5*(t_resolve_pos_ns + t_resolve_neg_ns) + 0.5*abs(t_resolve_pos_ns - t_resolve_neg_ns)
let energy_fj = -0.5*(charge_pos + charge_neg)*vhigh*1e15
let leak_cmp_na = -ileak_cmp*1e9
let leak_latch_na = -ileak_latch*1e9
echo t_int_ns = $&t_int_ns
echo t_resolve_pos_ns = $&t_resolve_pos_ns
echo t_resolve_neg_ns = $&t_resolve_neg_ns
echo t_resolve_ns = $&t_resolve_ns
echo energy_fj = $&energy_fj
echo leak_cmp_na = $&leak_cmp_na
echo leak_latch_na = $&leak_latch_na

* NET VOLTAGES FOR STRESS
* Every net of each comparator, for the post script's largest voltage between two nets.
set wr_vecnames
set wr_singlescale
wrdata comparator_nets.txt v(vddp) v(clkc) v(pd) v(toppp) v(toppn) v(outpp) v(outnp) v(xcorep.xcmp.gn) v(xcorep.xcmp.eval) v(xcorep.xcmp.rst) v(xcorep.xcmp.tail) v(xcorep.xcmp.xpair.src) v(xcorep.xcmp.dp) v(xcorep.xcmp.dn) v(xcorep.xcmp.lp) v(xcorep.xcmp.ln) v(xcorep.xcmp.bp) v(xcorep.xcmp.bn)
wrdata comparator_nets_neg.txt v(vddn) v(clkc) v(pd) v(topnp) v(topnn) v(outpn) v(outnn) v(xcoren.xcmp.gn) v(xcoren.xcmp.eval) v(xcoren.xcmp.rst) v(xcoren.xcmp.tail) v(xcoren.xcmp.xpair.src) v(xcoren.xcmp.dp) v(xcoren.xcmp.dn) v(xcoren.xcmp.lp) v(xcoren.xcmp.ln) v(xcoren.xcmp.bp) v(xcoren.xcmp.bn)

* BIAS SAMPLES
* mid-points of equal slices of the integration window
let slices = 8
let vtail = vector(slices)
let vdp = vector(slices)
let vdn = vector(slices)
let veval = vector(slices)
let k = 0
while k < slices
  let tk = tfall + (k + 0.5)*(tend - tfall)/slices
  meas tran vt_k find v(xcorep.xcmp.tail) at=$&tk
  meas tran vp_k find v(xcorep.xcmp.dp) at=$&tk
  meas tran vn_k find v(xcorep.xcmp.dn) at=$&tk
  meas tran ve_k find v(xcorep.xcmp.eval) at=$&tk
  let vtail[k] = vt_k
  let vdp[k] = vp_k
  let vdn[k] = vn_k
  let veval[k] = ve_k
  let k = k + 1
end
let window = tend - tfall
echo window_s = $&window > comparator_window.txt

* NOISE AT EACH SAMPLE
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
  * the spectrum is the plot before the totals
  setplot previous
  wrdata comparator_noise.txt inoise_spectrum onoise_spectrum
  setplot tran1
  let k = k + 1
end
quit
.endc
.end

RUMLE comparator testbench: decisions on 0.1 LSB, integration-phase noise, energy and power-down leakage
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

* CLOCK AND POWER-DOWN
Vclkc clkc 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {period/2-0.2n} {period})
Vpd pd 0 pwl(0 0 {tstart+2*period+period/2} 0 {tstart+2*period+period/2+0.2n} {vdd})

* INPUTS
* Each top plate is the 9.5 pF DAC side. The 100 Mohm feed only sets the DC level (time constant 0.95 ms).
Vcp_p srcpp 0 {vcm+dv/2}
Vcp_n srcpn 0 {vcm-dv/2}
Rcp_p srcpp inpp 100meg
Rcp_n srcpn inpn 100meg
Xdacpp inpp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacpn inpn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

Vcn_p srcnp 0 {vcm-dv/2}
Vcn_n srcnn 0 {vcm+dv/2}
Rcn_p srcnp innp 100meg
Rcn_n srcnn innn 100meg
Xdacnp innp 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7
Xdacnn innn 0 sky130_fd_pr__cap_mim_m3_1 w=68.7 l=68.7

* DEVICES UNDER TEST
* positive input, Q must end high
Xcmpp inpp inpn clkc pd outpp outnp vddp 0 rumle_comparator
Xlatp outnp outpp qp qbp vddl 0 rumle_srlatch
* negative input, Q must end low
Xcmpn innp innn clkc pd outpn outnn vddn 0 rumle_comparator
Xlatn outnn outpn qn qbn vddl 0 rumle_srlatch

* OFFSET RAMP
* The differential input rises 2 mV a period from -16 mV. The first decision for P places the
* trip point, taken half a step below that input.
Vddo vddo 0 {vdd}
Vpdo pdo 0 0
Vofp srcop 0 pwl(0 {vcm-8m} {tstart} {vcm-8m} {tstart+16*period} {vcm+8m})
Vofn srcon 0 pwl(0 {vcm+8m} {tstart} {vcm+8m} {tstart+16*period} {vcm-8m})
Rofp srcop ofp 500
Rofn srcon ofn 500
Xcmpo ofp ofn clkc pdo outpo outno vddo 0 rumle_comparator
Xlato outno outpo qo qbo vddo 0 rumle_srlatch

* WIRE LOADS
* comparator outputs to the SR latch, 30 um of met1
Cwop outpp 0 3f
Cwon outnp 0 3f
Cwnp outpn 0 3f
Cwnn outnn 0 3f
Cwop_o outpo 0 3f
Cwon_o outno 0 3f

* SR latches start opposite to their expected decisions
.ic v(qp)=0 v(qbp)={vdd} v(qn)={vdd} v(qbn)=0 v(qo)=0 v(qbo)={vdd}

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
save v(vddp) v(ndp) v(ndn) v(clkc) v(outpp) v(outnp) v(qp) v(qn) v(xcmpp.tail) v(xcmpp.dp) v(xcmpp.dn) v(xcmpp.lp) v(xcmpp.ln) v(xcmpp.eval) v(qo) i(vddp) i(vddn) i(vddl) inoise_spectrum onoise_spectrum inoise_total onoise_total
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
let outsum = v(xcmpp.lp) + v(xcmpp.ln)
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
  meas tran vt_k find v(xcmpp.tail) at=$&tk
  meas tran vp_k find v(xcmpp.dp) at=$&tk
  meas tran vn_k find v(xcmpp.dn) at=$&tk
  meas tran ve_k find v(xcmpp.eval) at=$&tk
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
set wr_vecnames
set wr_singlescale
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

* OFFSET
* A second run with a coarser step covers the ramp. Steps above 0.1 ns shift the trip point by
* more than 1 mV.
tran 0.1n 2.7u
let vtrip = tran1.vhalf
meas tran tflip when v(qo)=$&vtrip rise=1
let flips = floor((tflip - tran1.tstart)/tran1.period)
let offset_mv = 1e3*(-16e-3 + 2e-3*flips - 1e-3)
echo offset_mv = $&offset_mv
quit
.endc
.end

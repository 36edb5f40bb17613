RUMLE comparator testbench: decisions on 0.1 LSB, energy, power-down leakage and device stress
* The comparator command puts the corner's header and cells in place of the first two includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param lsb=2.34375m
.param dv={0.1*lsb}
.param period=156.25n
.param tstart=20n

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

.control
save v(vddp) v(vddn) v(clkc) v(pd) v(qp) v(qn) i(vddp) i(vddn) i(vddl)
save v(toppp) v(toppn) v(outpp) v(outnp) v(topnp) v(topnn) v(outpn) v(outnn)
save v(xcorep.xcmp_gn) v(xcorep.xcmp_eval) v(xcorep.xcmp_rst) v(xcorep.xcmp_tail) v(xcorep.xcmp_xpair_src)
save v(xcorep.xcmp_dp) v(xcorep.xcmp_dn) v(xcorep.xcmp_lp) v(xcorep.xcmp_ln) v(xcorep.xcmp_bp) v(xcorep.xcmp_bn)
save v(xcoren.xcmp_gn) v(xcoren.xcmp_eval) v(xcoren.xcmp_rst) v(xcoren.xcmp_tail) v(xcoren.xcmp_xpair_src)
save v(xcoren.xcmp_dp) v(xcoren.xcmp_dn) v(xcoren.xcmp_lp) v(xcoren.xcmp_ln) v(xcoren.xcmp_bp) v(xcoren.xcmp_bn)
tran 20p 960n

* TRANSIENT FIGURES
* A wrong decision leaves Q unmoved, so trise_q or tfall_q fails and the run with it.
let vhigh = v(vddp)[0]
let vhalf = 0.5*vhigh
let vq_rise = 0.9*vhigh
let vq_fall = 0.1*vhigh
let period = 156.25e-9
let tstart = 20e-9
let t_at_pos = tstart + 0.5*period
let t_at_held = tstart + period - 1e-9
let t_charge_from = tstart + period
let t_charge_to = tstart + 2*period
let t_leak_from = tstart + 4*period
let t_leak_to = tstart + 6*period
meas tran tfall when v(clkc)=$&vhalf fall=1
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
let t_resolve_pos_ns = (trise_q - tfall)*1e9
let t_resolve_neg_ns = (tfall_q - tfall)*1e9
let t_resolve_ns = 0.5*(t_resolve_pos_ns + t_resolve_neg_ns) + 0.5*abs(t_resolve_pos_ns - t_resolve_neg_ns)
let energy_fj = -0.5*(charge_pos + charge_neg)*vhigh*1e15
let leak_cmp_na = -ileak_cmp*1e9
let leak_latch_na = -ileak_latch*1e9
echo t_resolve_pos_ns = $&t_resolve_pos_ns > comparator_figures.txt
echo t_resolve_neg_ns = $&t_resolve_neg_ns >> comparator_figures.txt
echo t_resolve_ns = $&t_resolve_ns >> comparator_figures.txt
echo energy_fj = $&energy_fj >> comparator_figures.txt
echo leak_cmp_na = $&leak_cmp_na >> comparator_figures.txt
echo leak_latch_na = $&leak_latch_na >> comparator_figures.txt

* NET VOLTAGES FOR STRESS
* Every net of each comparator, for the largest voltage between two terminals of a device.
set wr_vecnames
set wr_singlescale
wrdata comparator_nets.txt v(vddp) v(clkc) v(pd) v(toppp) v(toppn) v(outpp) v(outnp) v(xcorep.xcmp_gn) v(xcorep.xcmp_eval) v(xcorep.xcmp_rst) v(xcorep.xcmp_tail) v(xcorep.xcmp_xpair_src) v(xcorep.xcmp_dp) v(xcorep.xcmp_dn) v(xcorep.xcmp_lp) v(xcorep.xcmp_ln) v(xcorep.xcmp_bp) v(xcorep.xcmp_bn)
wrdata comparator_nets_neg.txt v(vddn) v(clkc) v(pd) v(topnp) v(topnn) v(outpn) v(outnn) v(xcoren.xcmp_gn) v(xcoren.xcmp_eval) v(xcoren.xcmp_rst) v(xcoren.xcmp_tail) v(xcoren.xcmp_xpair_src) v(xcoren.xcmp_dp) v(xcoren.xcmp_dn) v(xcoren.xcmp_lp) v(xcoren.xcmp_ln) v(xcoren.xcmp_bp) v(xcoren.xcmp_bn)

quit
.endc
.end

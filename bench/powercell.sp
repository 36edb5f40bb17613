RUMLE powercell: power-down release of the controller rail and its reset
.param vdd=1.8 vref=1.2 vcm=0.9
.param trel=100n

* SUPPLY
Vddd vddd 0 {vdd}

* POWER-DOWN
* released with a 0.2 ns edge after 100 ns asserted
Vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)

* POWER CELL
* The clamp outputs are left to their own junctions, as when no pin is loaded.
Xpower pd pda rstn vddd_sw cl0 cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16
+ vddd 0 rumle_power

* CONTROLLER RAIL
* 200 pF stands for about 600 kit cells, as in the convert testbench, and 9 kohm draws about 0.2 mA,
* the running controller.
Crail vddd_sw 0 200p
Rrail vddd_sw 0 9k

.tran 0.1n 1.6u

* TIMING
* from PD falling, to RSTN rising through half the supply and to the rail within 2% of VDDD
.meas tran tpd when v(pd)={vdd/2} fall=1
.meas tran trstn when v(rstn)={vdd/2} rise=1
.meas tran trail when v(vddd_sw)={0.98*vdd} rise=1
.meas tran reset_delay_ns param='(trstn-tpd)*1e9'
.meas tran rail_ns param='(trail-tpd)*1e9'
.meas tran rail_margin_ns param='(trstn-trail)*1e9'
.end

RUMLE agree: reset delay of the power cell after power-down release
* The agree command puts the corner's header and cells in place of the first two includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param trel=1u
Vpd PD 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vddd VDDD 0 {vdd}
Xpower PD PDA RSTN VDDD_SW CL0 CL1 CL2 CL3 CL4 CL5 CL6 CL7 CL8 CL9 CL10 CL11 CL12 CL13 CL14 CL15 CL16 VDDD 0 rumle_power

* controller rail, and the PD net of the analog blocks
Crail VDDD_SW 0 200p
Cpda PDA 0 200f

.tran 0.5n {trel+3u}
.meas tran trstn when v(rstn)={vdd/2} rise=1
.end

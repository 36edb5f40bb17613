* UNIT CAPACITOR
* c0 (capm) is the top plate, so the metal3 bottom plate carries the substrate parasitic
.subckt rumle_cdac_u1 TOP BOT VSSA
Xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit, about 9.2 fF
* metal3 bottom plate, 2.84 x 2.84 um at the array pitch, area plus its share of edge
Cbot BOT VSSA 0.22f
.ends rumle_cdac_u1

* BINARY GROUPS
.subckt rumle_cdac_u2 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u1
X1 TOP BOT VSSA rumle_cdac_u1
.ends rumle_cdac_u2

.subckt rumle_cdac_u4 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u2
X1 TOP BOT VSSA rumle_cdac_u2
.ends rumle_cdac_u4

.subckt rumle_cdac_u8 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u4
X1 TOP BOT VSSA rumle_cdac_u4
.ends rumle_cdac_u8

.subckt rumle_cdac_u16 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u8
X1 TOP BOT VSSA rumle_cdac_u8
.ends rumle_cdac_u16

.subckt rumle_cdac_u32 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u16
X1 TOP BOT VSSA rumle_cdac_u16
.ends rumle_cdac_u32

.subckt rumle_cdac_u64 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u32
X1 TOP BOT VSSA rumle_cdac_u32
.ends rumle_cdac_u64

.subckt rumle_cdac_u128 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u64
X1 TOP BOT VSSA rumle_cdac_u64
.ends rumle_cdac_u128

.subckt rumle_cdac_u256 TOP BOT VSSA
X0 TOP BOT VSSA rumle_cdac_u128
X1 TOP BOT VSSA rumle_cdac_u128
.ends rumle_cdac_u256

* GATES ON VDDA
* Every pull-up is 0.35 um long because the 0.15 um pfet_01v8 leaks about 0.24 uA/um at ff and 125 C.
.subckt rumle_cdac_nor IN PD OUT VDDA VSSA
Xp1 MID IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the width
Xp2 OUT PD MID VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn1 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xn2 OUT PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rumle_cdac_nor

.subckt rumle_cdac_nand IN PDN OUT VDDA VSSA
Xp1 OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the NOR pull-up
Xp2 OUT PDN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn1 OUT IN MID VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the width
Xn2 MID PDN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rumle_cdac_nand

* BOTTOM-PLATE DRIVER ON VREF
* The gate swings to VDDA, so the pfet sees +0.6 V on its gate when off and its leakage can be ignored.
.subckt rumle_cdac_driver IN BOT VREF VSSA wp=0.42 wn=0.42
Xp BOT IN VREF VREF sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ width from the on-resistance at ss, -40 C
Xn BOT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ full VDDA gate drive, a quarter of the pfet
.ends rumle_cdac_driver

.subckt rumle_cdac TOP A9 A8 A7 A6 A5 A4 A3 A2 A1 A0 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 PD VREF VDDA VSSA

* PD INVERTER
Xpdp PDN PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long for leakage
Xpdn PDN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* A HALVES
* NOR with PD puts the bottom plate at VREF in power-down
Xga8 A8 PD GA8 VDDA VSSA rumle_cdac_nor
Xga7 A7 PD GA7 VDDA VSSA rumle_cdac_nor
Xga6 A6 PD GA6 VDDA VSSA rumle_cdac_nor
Xga5 A5 PD GA5 VDDA VSSA rumle_cdac_nor
Xga4 A4 PD GA4 VDDA VSSA rumle_cdac_nor
Xga3 A3 PD GA3 VDDA VSSA rumle_cdac_nor
Xga2 A2 PD GA2 VDDA VSSA rumle_cdac_nor
Xga1 A1 PD GA1 VDDA VSSA rumle_cdac_nor
Xga0 A0 PD GA0 VDDA VSSA rumle_cdac_nor
Xga9 A9 PD GA9 VDDA VSSA rumle_cdac_nor

* widths follow the load down to the minimum, 2.2 kohm pull-up on 256 units at ss and -40 C
Xda8 GA8 BA8 VREF VSSA rumle_cdac_driver wp=8 wn=2
Xda7 GA7 BA7 VREF VSSA rumle_cdac_driver wp=4 wn=1
Xda6 GA6 BA6 VREF VSSA rumle_cdac_driver wp=2 wn=0.5
Xda5 GA5 BA5 VREF VSSA rumle_cdac_driver wp=1 wn=0.42
Xda4 GA4 BA4 VREF VSSA rumle_cdac_driver wp=0.5 wn=0.42
Xda3 GA3 BA3 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xda2 GA2 BA2 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xda1 GA1 BA1 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xda0 GA0 BA0 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xda9 GA9 BA9 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42

* ARRAY
Xua8 TOP BA8 VSSA rumle_cdac_u256
Xua7 TOP BA7 VSSA rumle_cdac_u128
Xua6 TOP BA6 VSSA rumle_cdac_u64
Xua5 TOP BA5 VSSA rumle_cdac_u32
Xua4 TOP BA4 VSSA rumle_cdac_u16
Xua3 TOP BA3 VSSA rumle_cdac_u8
Xua2 TOP BA2 VSSA rumle_cdac_u4
Xua1 TOP BA1 VSSA rumle_cdac_u2
Xua0 TOP BA0 VSSA rumle_cdac_u1
Xua9 TOP BA9 VSSA rumle_cdac_u1

* B HALVES
* NAND with PDN puts the bottom plate at VSSA in power-down
Xgb8 B8 PDN GB8 VDDA VSSA rumle_cdac_nand
Xgb7 B7 PDN GB7 VDDA VSSA rumle_cdac_nand
Xgb6 B6 PDN GB6 VDDA VSSA rumle_cdac_nand
Xgb5 B5 PDN GB5 VDDA VSSA rumle_cdac_nand
Xgb4 B4 PDN GB4 VDDA VSSA rumle_cdac_nand
Xgb3 B3 PDN GB3 VDDA VSSA rumle_cdac_nand
Xgb2 B2 PDN GB2 VDDA VSSA rumle_cdac_nand
Xgb1 B1 PDN GB1 VDDA VSSA rumle_cdac_nand
Xgb0 B0 PDN GB0 VDDA VSSA rumle_cdac_nand
Xgb9 B9 PDN GB9 VDDA VSSA rumle_cdac_nand

* widths as for the A halves
Xdb8 GB8 BB8 VREF VSSA rumle_cdac_driver wp=8 wn=2
Xdb7 GB7 BB7 VREF VSSA rumle_cdac_driver wp=4 wn=1
Xdb6 GB6 BB6 VREF VSSA rumle_cdac_driver wp=2 wn=0.5
Xdb5 GB5 BB5 VREF VSSA rumle_cdac_driver wp=1 wn=0.42
Xdb4 GB4 BB4 VREF VSSA rumle_cdac_driver wp=0.5 wn=0.42
Xdb3 GB3 BB3 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xdb2 GB2 BB2 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xdb1 GB1 BB1 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xdb0 GB0 BB0 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42
Xdb9 GB9 BB9 VREF VSSA rumle_cdac_driver wp=0.42 wn=0.42

* ARRAY
Xub8 TOP BB8 VSSA rumle_cdac_u256
Xub7 TOP BB7 VSSA rumle_cdac_u128
Xub6 TOP BB6 VSSA rumle_cdac_u64
Xub5 TOP BB5 VSSA rumle_cdac_u32
Xub4 TOP BB4 VSSA rumle_cdac_u16
Xub3 TOP BB3 VSSA rumle_cdac_u8
Xub2 TOP BB2 VSSA rumle_cdac_u4
Xub1 TOP BB1 VSSA rumle_cdac_u2
Xub0 TOP BB0 VSSA rumle_cdac_u1
Xub9 TOP BB9 VSSA rumle_cdac_u1

* WIRE LOADS
* top-plate grid, 32 rows of 91 um of met4 plus a 100 um met4 spine, over field between the plates
Cwtop TOP VSSA 125f
* driver to array, 60 um of met3 for each half
Cwa8 BA8 VSSA 5f
Cwa7 BA7 VSSA 5f
Cwa6 BA6 VSSA 5f
Cwa5 BA5 VSSA 5f
Cwa4 BA4 VSSA 5f
Cwa3 BA3 VSSA 5f
Cwa2 BA2 VSSA 5f
Cwa1 BA1 VSSA 5f
Cwa0 BA0 VSSA 5f
Cwa9 BA9 VSSA 5f
Cwb8 BB8 VSSA 5f
Cwb7 BB7 VSSA 5f
Cwb6 BB6 VSSA 5f
Cwb5 BB5 VSSA 5f
Cwb4 BB4 VSSA 5f
Cwb3 BB3 VSSA 5f
Cwb2 BB2 VSSA 5f
Cwb1 BB1 VSSA 5f
Cwb0 BB0 VSSA 5f
Cwb9 BB9 VSSA 5f
.ends rumle_cdac

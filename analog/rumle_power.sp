.subckt rumle_power PD PDA RSTN VDDD_SW CL0 CL1 CL2 CL3 CL4 CL5 CL6 CL7 CL8 CL9 CL10 CL11 CL12 CL13 CL14 CL15 CL16 VDDD VSSD

* PD BUFFER
* pull-ups are 0.35 um long because the 0.15 um pfet_01v8 leaks about 0.24 uA/um at ff and 125 C
Xb1p PDB PD VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin input, light load
Xb1n PDB PD VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xb2p PDA PDB VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 gate inputs and their wire, about 200 fF, in 1 ns
Xb2n PDA PDB VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HEADER
* The header gate falls through a 0.5 um nfet to soften the inrush into the 1 nF rail at release
* (18 mA peak at ff and 1.9 V).
Xhgp HG PDB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off in power-down
Xhgn HG PDB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow turn-on
Xhdr VDDD_SW HG VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ charges the rail within the reset delay; 0.25 um cuts the off current 100 times

* RESET DELAY
* DLY charges through two 10 um pfets in series once PD falls and is emptied at once while PD is
* high. The kit's 0.42 x 20 um pfet bin fails its parameter check at ss, hence the pair.
Xdp1 DLYM PDA VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sub-uA charge current
Xdp2 DLY PDA DLYM VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn DLY PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ asynchronous assert
Xdc DLY VSSD sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 350 fF, sets the delay with the pfet
Xi1p DLYB DLY VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, limits crowbar on the slow ramp
Xi1n DLYB DLY VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xi2p RSTN DLYB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset tree input
Xi2n RSTN DLYB VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CLAMPS
* on while PDA is high, so DOUT, DRDY, OVR and TPH read low while the controller rail is off
Xcl0 CL0 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a pin against a collapsing output stage
Xcl1 CL1 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl2 CL2 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl3 CL3 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl4 CL4 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl5 CL5 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl6 CL6 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl7 CL7 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl8 CL8 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl9 CL9 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl10 CL10 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl11 CL11 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl12 CL12 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl13 CL13 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl14 CL14 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl15 CL15 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcl16 CL16 PDA VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rumle_power

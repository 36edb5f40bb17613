* INPUT PAIR AND TAIL SWITCH
* Kept as its own subcircuit so that the comparator testbench can bias an identical copy for .noise.
.subckt rumle_comparator_pair INP INN DP DN TAIL EVAL VSSA
* input pair, W L set by the offset budget
Xinp DP INP SRC VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn DN INN SRC VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail switch, wide so the tail node follows the source
Xtail SRC EVAL TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rumle_comparator_pair

.subckt rumle_comparator INP INN CLKC PD OUTP OUTN VDDA VSSA

* CLOCK GATE
* EVAL is high only while CLKC and PD are both low
Xg1 GN CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR series pull-up, twice the width
Xg2 EVAL PD GN VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xg3 EVAL CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xg4 EVAL PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg5 RST EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives tail discharge only
Xg6 RST EVAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR AND CAPACITOR TAIL
Xpair INP INN DP DN TAIL EVAL VSSA rumle_comparator_pair
Xctail TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ tail charge sets the integration charge, so the noise tracks Vcm - Vth
Xdis TAIL RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the tail capacitor in reset

* INTEGRATION CAPACITORS
*Xcip DP VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ integrating node load, sets noise with the tail
*Xcin DN VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* LATCH
Xlnp LN LP DP VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ regeneration
Xlnn LP LN DN VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
Xlpp LN LP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlpn LP LN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* small, because their drain junctions load the integrating nodes
Xrdp DP EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrdn DN EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrlp LP EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrln LN EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* Two inverters a side keep the SR latch, whose input capacitance follows its stored state, off the
* latch nodes. Unbuffered, that difference is an offset that repeats the last decision.
Xbnp1 BN LN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbnn1 BN LN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbnp2 OUTN BN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbnn2 OUTN BN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpp1 BP LP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpn1 BP LP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpp2 OUTP BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbpn2 OUTP BP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rumle_comparator

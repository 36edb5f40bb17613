* INPUT PAIR AND TAIL SWITCH
* A subcircuit of its own so that the testbench can bias an identical copy for .noise.
.subckt rumle_comparator_pair INP INN DP DN TAIL EVAL VSSA
* 1 um2 gates for offset. The drain junctions and overlap set the noise, so W is kept small.
Xinp DP INP SRC VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=0.55 ad=0.52 as=0.52 pd=4.18 ps=4.18
Xinn DN INN SRC VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=0.55 ad=0.52 as=0.52 pd=4.18 ps=4.18
Xtail SRC EVAL TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop into the tail capacitor
.ends rumle_comparator_pair

.subckt rumle_comparator INP INN CLKC PD OUTP OUTN VDDA VSSA

* CLOCK GATE
* EVAL = NOR(CLKC, PD), RST its inverse
Xg1 GN CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up, twice minimum
Xg2 EVAL PD GN VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xg3 EVAL CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xg4 EVAL PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg5 RST EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one small gate
Xg6 RST EVAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR AND CAPACITOR TAIL
* The pair draws its charge into Ctail, which is emptied in reset. As the tail rises the pair runs
* into weak inversion and stops, so the charge of a decision is bounded by Ctail (Vcm - Vth).
Xpair INP INN DP DN TAIL EVAL VSSA rumle_comparator_pair
Xctail TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, a 5.5 um side stalled the latch at fast_hot
Xdis TAIL RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties 100 fF well within a reset

* LATCH
Xlnp LN LP DP VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ narrow for DP, long for offset
Xlnn LP LN DN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.15 as=0.15 pd=1.6 ps=1.6
Xlpp LN LP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for offset, restores the losing side
Xlpn LP LN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* minimum, because their drain junctions load the integrating nodes
Xrdp DP EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrdn DN EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrlp LP EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrln LN EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* Two inverters a side keep the SR latch off the latch nodes. The latch input capacitance follows
* its stored state, and unbuffered that difference is an offset that favours the last decision.
* The latch nodes also end near the tail voltage, not at ground, and the inverters restore the swing.
Xbnp1 BN LN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on LN
Xbnn1 BN LN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbnp2 OUTN BN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the SR latch and 30 um of wire
Xbnn2 OUTN BN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpp1 BP LP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpn1 BP LP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpp2 OUTP BP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbpn2 OUTP BP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rumle_comparator

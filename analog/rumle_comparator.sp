* INPUT PAIR AND TAIL SWITCH
.subckt rumle_comparator_pair INP INN DP DN TAIL EVAL VSSA
* Low threshold, so that the pair stays in strong inversion through the evaluation, where gm/I
* follows temperature and process less than near threshold. Each device is drawn as two 0.42 um
* fingers of a cross-coupled quad.
Xinp DP INP SRC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinn DN INN SRC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* A long device on each drain, driven by the other input, takes back about 0.3 of the pair's signal
* current (its W/L share) and adds its own noise. This sets the input-referred noise inside 0.3 to
* 0.6 LSB at every corner, where the pair alone reads under 0.3 LSB at the cold corners. Being of
* the pair's type and bias, its share holds over the corners. Each is two 0.42 um fingers of a
* second quad beside the pair's, so that DP and DN have as many stubs from each band.
Xcp DP INN SRC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xcn DN INP SRC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xtail SRC EVAL TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop into the tail capacitor
.ends rumle_comparator_pair

.subckt rumle_comparator INP INN CLKC PD OUTP OUTN VDDA VSSA

* CLOCK GATE
* EVAL = NOR(CLKC, PD), RST its inverse.
* The pull-up is weak on purpose. EVAL rises in 1 to 2 ns, so the tail switch turns on and the
* resets release along that ramp, which keeps DP and DN below 1.95 V as the pair's channel forms.
* PD is on the supply side so that GN stays at VDDA between conversions. Xcgn holds GN when PD
* rises with CLKC high: alone, the channel charge of Xg1 lifted it to VDDA + |Vtp| (2.3 V).
Xg1 GN PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little channel charge
Xg2 EVAL CLKC GN VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the EVAL ramp
Xcgn VSSA GN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 fF
Xg3 EVAL CLKC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, a longer one pulled EVAL below VSSA
Xg4 EVAL PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg5 RST EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small gates
Xg6 RST EVAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR AND CAPACITOR TAIL
* The pair draws its charge into Ctail, which is emptied in reset.
Xpair INP INN DP DN TAIL EVAL VSSA rumle_comparator_pair
Xctail TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, a 5.5 um side stalled the latch at fast_hot
* Wide, so that it catches TAIL as Xtail and Xweak turn off and dump their channel charge into it.
Xdis TAIL RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A path beside Ctail finishes regeneration once the capacitor has filled. Without it the latch
* stalled at ss, -40 C and low capacitance. It is short, so that the pair does not go on integrating
* near threshold for nanoseconds after the take-over. Its gate is also part of the EVAL load.
Xweak TAIL EVAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH
* Short devices, because the channel charge of 0.5 to 0.7 um gates lifted the high latch node
* above VDDA in reset. The pair's gain ahead of the latch keeps their offset small. The NMOS have a
* low threshold, so that DP and DN fall less before the latch takes over, which ends the
* integration sooner on the extracted core.
Xlnp LN LP DP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlnn LP LN DN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlpp LN LP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
Xlpn LP LN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* RESET
* The pair's channel forms as the tail switch turns on and takes part of its charge from DP and DN.
* Xrdp and Xrdn are wider than minimum so that they hold DP and DN below 1.95 V through that edge.
* Xrlp and Xrln hold the high latch node while the low one and DP, DN rise in reset. They are wide
* against the coupling of the second quad's stubs, which kick that node above VDDA at the reset edge.
Xrdp DP EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
Xrdn DN EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
Xrlp LP EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
Xrln LN EVAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98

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

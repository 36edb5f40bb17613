.subckt rumle_bootstrap IN OUT SAMPLE PD VDDA VSSA

* INPUT GATES
* track is SAMPLE and not PD, hold is its complement
Xisn sampleb SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the only load on SAMPLE
Xisp sampleb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.3 um long, as every pfet here
Xtna track sampleb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
Xtnb track PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
Xtpa nor1 PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair drives four gates
Xtpb track sampleb nor1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair drives four gates
Xhn hold track VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the gate discharge pair
Xhp hold track VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ fast rise, it starts the opening

* BOTTOM PLATE ENABLE
* The bottom plate is grounded a few hundred ps after the gate discharge starts. Grounding it at the
* same edge would draw current from the input through Xmin while the switch is still on.
Xd1n delay1 track VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long channel sets the delay
Xd1p delay1 track VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long channel sets the delay
Xd2n delayed delay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long channel sets the delay
Xd2p delayed delay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long channel sets the delay
* Xgna is weak so that the bottom plate stays grounded until delayed rises, while the capacitor
* charges the switch gate. Released at once, the floating plate pair fell about 0.35 V below VSSA
* and took the boost node with it (2.25 V across Xmpre at fast_hot).
Xgna ground track VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak
Xgnb ground delayed VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
* The fast input is on the supply side so that its edge does not lift the middle node above VDDA.
Xgpa nor2 track VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak, a slow rise is wanted
Xgpb ground delayed nor2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ narrow, its channel couples into delayed

* BOOTSTRAP CAPACITOR
Xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, a smaller boost, see GATE DISCHARGE

* RECHARGE IN HOLD
Xmb bottom ground VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties the bottom plate well within the hold phase
Xmt top gate VDDA top sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tops up the capacitor in 4 us of hold, well on the top plate

* GATE DISCHARGE
* At the opening the cascode node falls to VDDA - Vth of Xmo1 before the gate discharges, so Xmo1
* sees about Vin + boost - VDDA + Vth. The low threshold and the 10 um capacitor hold that to
* 2.04 V at slow_cold, from 2.22 V. Xmo1 is wider than Xmo2 so that the cascode node falls no
* faster than the gate.
Xmo1 gate VDDA cascode VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode keeps the boosted gate off Xmo2
Xmo2 cascode hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate falls in about 0.3 ns
Xmx cascode hold VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ holds the cascode node at VDDA while tracking

* BOOST PATH
Xmg gate boost top top sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ charges the switch gate within a few ns
Xmpre boost track VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ keeps Xmg off in hold
Xmk boost track bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ starts the boost at the track edge
Xmp boost gate bottom VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds Xmg at exactly -VDDA for high inputs
Xmin bottom gate IN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lifts the bottom plate to the input in about 1 ns

* SWITCH
* Low threshold flattens Ron against the body effect (1.10 max/min over 0.3 to 1.5 V at tt).
Xms OUT gate IN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ Ron 100 to 125 ohm over the corners

.ends rumle_bootstrap

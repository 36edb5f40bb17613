.subckt rumle_srlatch SN RN Q QB VDDA VSSA

* SET SIDE
* Q = NAND(SN, QB). Minimum width loads the comparator lightly, and the high-threshold PMOS and
* 0.3 um NMOS keep leakage at fast_hot to about 1 nA.
Xqps Q SN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xqpf Q QB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xqns Q SN QM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xqnf QM QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET SIDE
Xbps QB RN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbpf QB Q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbns QB RN BM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbnf BM Q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rumle_srlatch

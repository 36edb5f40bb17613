.subckt stress_block A B BOOST VDD VSS
Xpass B BOOST mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
.ends stress_block

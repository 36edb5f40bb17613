.subckt stress_block A B BOOST VDD VSS
Xpass B BOOST mid VSS sky130_fd_pr__nfet_01v8_lvt w = 8 l=0.15
.ends stress_block

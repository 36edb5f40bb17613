.subckt stress_inverter IN OUT VDD VSS
Xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.12 ad=0.12 ps=1.42 pd=1.42 $ continued line
.ends stress_inverter

* one inverter, a boosted pass device and a capacitor
.subckt stress_block A B BOOST VDD VSS
Xinv A mid VDD VSS stress_inverter
Xpass B BOOST mid VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
Xcap BOOST mid sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cwire mid VSS 2f
.ends stress_block

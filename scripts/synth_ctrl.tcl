# Gate-level controller on sky130_fd_sc_hd at the typical corner, for the power-down bench.
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang -I rtl rtl/rumle_ctrl.sv
synth -top rumle_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr build/rtl/rumle_ctrl_gates.v

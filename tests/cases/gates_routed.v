module routed (b,
    q,
    y,
    a);
 input b;
 output q;
 output y;
 input [1:0] a;

 wire \state[0] ;
 wire net1;

 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
 sky130_fd_sc_hd__nand2_1 _2_ (.A(a[1]),
    .B(b),
    .Y(\state[0] ));
 sky130_fd_sc_hd__dfrtp_1 _3_ (.CLK(a[0]),
    .D(\state[0] ),
    .RESET_B(b),
    .Q(net1));
 sky130_fd_sc_hd__fill_1 FILLER_0_4 ();
 sky130_fd_sc_hd__buf_2 output1 (.A(net1),
    .X(q));
 assign y = \state[0] ;
endmodule

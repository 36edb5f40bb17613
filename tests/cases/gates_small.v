module small(a, b, y, q);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output y;
  wire y;
  output q;
  wire q;
  wire _1_;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a[1]),
    .B(b),
    .Y(_1_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(a[0]),
    .D(_1_),
    .Q(q),
    .RESET_B(b)
  );
  assign y = _1_;
endmodule

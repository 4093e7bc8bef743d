module pair (clk, rst_n, d, q, flag);
  input clk;
  input rst_n;
  input [1:0] d;
  output [1:0] q;
  output flag;
  wire _0_;
  (* src = "pair.sv:4.3" *)
  sky130_fd_sc_hd__dfrtp_1 \q[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(d[1]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfstp_1 \q[0]$_DFF_PN1_  (
    .CLK(clk),
    .D(d[0]),
    .Q(_0_),
    .SET_B(rst_n)
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  assign q[0] = _0_;
  assign flag = 1'h1;
endmodule

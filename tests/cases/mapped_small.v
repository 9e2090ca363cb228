/* written in the form that Yosys uses */

(* top =  1  *)
module small(clk, rst_n, a, q, tie);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] a;
  wire [1:0] a;
  output [1:0] q;
  wire [1:0] q;
  output tie;
  wire tie;
  wire _0_;
  wire \state[0] ;
  wire sum;
  (* src = "small.sv:12.3" *)
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _2_ (.A(\state[0] ), .Y(q[1]));
  sky130_fd_sc_hd__ha_1 _3_ (
    .A(a[1]),
    .B(\state[0] ),
    .COUT(),
    .SUM(sum)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(tie)
  );
  assign q[0] = sum;
endmodule

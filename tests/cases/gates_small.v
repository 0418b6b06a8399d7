/* a two-register divider in the form that the flow's synthesis writes */

(* top =  1  *)
module divider(clk, rst_n, q, qb);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  output qb;
  wire qb;
  wire _0_;
  wire _1_;
  (* src = "divider.sv:12.17-12.22" *)
  wire \state[0] ;
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(_1_),
    .LO()
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .Y(_0_),
    .A(\state[0] )
  );
  (* \always_ff  = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .RESET_B(rst_n),
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] )
  );
  sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PN0_  (.CLK(clk), .D(_1_), .Q(qb), .RESET_B(rst_n));
  assign q = \state[0] ;
endmodule

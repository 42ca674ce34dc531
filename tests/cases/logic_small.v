// Small gate-level netlist in the form that Yosys writes, for scripts/verilog_spice.py
(* top =  1  *)
module small(clk, rst_n, d, q, qb, busy);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  output qb;
  wire qb;
  output busy;
  wire busy;
  wire _0_;
  wire \stage[0] ;
  wire [1:0] hold;
  wire one;
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\stage[0] ),
    .Q_N(),
    .RESET_B(rst_n)
  );
  (* src = "small.sv:12.3-12.20" *)
  sg13g2_nand2_1 _3_ (
    .A(\stage[0] ),
    .B(one),
    .Y(hold[1])
  );
  sg13g2_dfrbpq_1 _4_ (.CLK(clk), .D(hold[1]), .Q(q), .RESET_B(rst_n));
  sg13g2_tiehi _5_ (
    .L_HI(one)
  );
  sg13g2_inv_1 \out$6 (
    .A(q),
    .Y(qb)
  );
  assign busy = hold[1];
endmodule

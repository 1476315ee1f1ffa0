// ============================================================================
// small_gates.v          Hand-written netlist for the SPICE converter
// ============================================================================

module small_gates(clk, rst_n, sel, d, q, y);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] sel;
  wire [1:0] sel;
  input d;
  output q;
  output [1:0] y;
  wire [1:0] y;
  wire _07_;
  wire \mixed.name ;
  wire [1:0] stage;

  /* kit pin order is Y A B */
  sg13g2_nand2_1 _01_ (
    .Y(_07_),
    .A(sel[1]),
    .B(d)
  );
  sg13g2_inv_1 _02_ (.A(_07_), .Y(\mixed.name ));
  sg13g2_dfrbpq_1 _03_ (.CLK(clk), .D(\mixed.name ), .RESET_B(rst_n), .Q(stage[0]));
  // Q_N left out, D tied high
  sg13g2_dfrbp_1 _04_ (.CLK(clk), .D(1'b1), .RESET_B(rst_n), .Q(stage[1]), .Q_N());
  sg13g2_and2_1 _05_ (.A(stage[0]), .B(sel[0]), .X(y[1]));
  assign q = stage[1];
  assign { y[0] } = { stage[0] };
endmodule

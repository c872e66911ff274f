/* A small netlist in the form yosys writes with -noattr -noexpr */

module small(a, b, clk, rst_n, y);
  input a;
  wire a;
  input b;
  wire b;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  NAND2_X1 _2_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  INV_X1 _3_ (
    .A(_0_),
    .Y(_1_)
  );
  \DFFR_X1  _4_ (
    .CLK(clk),
    .D(_1_),
    .Q(y),
    .RESET_B(rst_n)
  );
endmodule

/* Small mapped netlist with buffered outputs, in the form Yosys writes */

module scan_split(clk, rst_n, \sel[0] , sample);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output \sel[0] ;
  wire \sel[0] ;
  output sample;
  wire sample;
  wire _0_;
  wire _1_;
  wire \state[0] ;
  sg13g2_dfrbpq_1 _2_ (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clk)
  );
  sg13g2_inv_1 _3_ (
    .A(\state[0] ),
    .Y(_0_)
  );
  sg13g2_and2_1 _4_ (
    .A(\state[0] ),
    .B(rst_n),
    .X(_1_)
  );
  sg13g2_buf_1 _5_ (
    .A(\state[0] ),
    .X(\sel[0] )
  );
  sg13g2_buf_1 _6_ (
    .A(_1_),
    .X(sample)
  );
endmodule

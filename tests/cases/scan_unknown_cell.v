/* Small mapped netlist with a cell that the kit does not hold */

module scan_small(clk, rst_n, \sel[0] , \sel[1] , sample);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output \sel[0] ;
  wire \sel[0] ;
  output \sel[1] ;
  wire \sel[1] ;
  output sample;
  wire sample;
  wire _0_;
  wire \state[0] ;
  sg13g2_nor2b_1 _1_ (
    .Y(\sel[1] ),
    .B_N(\state[0] ),
    .A(sample)
  );
  sg13g2_inv_7 _2_ (
    .A(\state[0] ),
    .Y(\sel[0] )
  );
  sg13g2_dfrbpq_1 _3_ (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clk)
  );
  sg13g2_tiehi _4_ (
    .L_HI(_0_)
  );
  sg13g2_dfrbp_1 _5_ (
    .CLK(clk),
    .D(\state[0] ),
    .Q(sample),
    .RESET_B(rst_n)
  );
endmodule

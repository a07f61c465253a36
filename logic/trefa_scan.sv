// ----------------------------------------------------------------------------
// trefa_scan.sv   Scan controller of the ten-channel array
// ----------------------------------------------------------------------------

module trefa_scan (
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] sel,
  output logic [3:0] ch,
  output logic       sample
);

  logic [1:0] rst_sync;
  logic [1:0] cycle;
  logic [4:0] slot;
  logic       slot_end;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};

  // Cycle of the slot
  always_ff @(posedge clk or negedge rst_sync[1])
    if (!rst_sync[1]) cycle <= '0;
    else              cycle <= cycle + 1'b1;

  assign slot_end = (cycle == 2'd3);

  // Sample strobe
  // SAMPLE has a flip-flop of its own, so it leaves reset falling and no
  // decode of the cycle count can glitch it high.
  always_ff @(posedge clk or negedge rst_sync[1])
    if (!rst_sync[1]) sample <= 1'b0;
    else              sample <= (cycle == 2'd2);

  // Channel, as a five-stage Johnson counter
  // Exactly one bit moves from one slot to the next, and every select is
  // decoded from two bits, so no select glitches on a slot edge.
  always_ff @(posedge clk or negedge rst_sync[1])
    if (!rst_sync[1]) slot <= '0;
    else if (slot_end) slot <= {slot[3:0], ~slot[4]};

  // One-hot selects
  assign sel[0] = ~slot[4] & ~slot[0];
  assign sel[1] =  slot[0] & ~slot[1];
  assign sel[2] =  slot[1] & ~slot[2];
  assign sel[3] =  slot[2] & ~slot[3];
  assign sel[4] =  slot[3] & ~slot[4];
  assign sel[5] =  slot[4] &  slot[0];
  assign sel[6] = ~slot[0] &  slot[1];
  assign sel[7] = ~slot[1] &  slot[2];
  assign sel[8] = ~slot[2] &  slot[3];
  assign sel[9] = ~slot[3] &  slot[4];

  // Channel number
  assign ch[3] = slot[4] & ~slot[2];
  assign ch[2] = slot[3] &  slot[2];
  assign ch[1] = (slot[1] & ~slot[3]) | (slot[2] & ~slot[0]);
  assign ch[0] = ^slot;

endmodule

// PRBS7 generator of the slice (the sequence and its word order: prbs7_run.sv).
module prbs7_gen (
  input  logic        clk,
  input  logic        rst,
  input  logic        en,        // advance one word
  input  logic        inject,    // flip bit 0 of this word (a one-bit error for the checker to count)
  output logic [31:0] word
);
  localparam logic [6:0] SEED = 7'h7F;
  logic [6:0]  s;
  logic [31:0] bits;
  logic [6:0]  s_next;
  prbs7_run #(.N(32)) u_run (.s(s), .bits(bits), .s_next(s_next));
  always_ff @(posedge clk or posedge rst)
    if (rst) s <= SEED;
    else if (en) s <= s_next;
  assign word = {bits[31:1], bits[0] ^ inject};
endmodule

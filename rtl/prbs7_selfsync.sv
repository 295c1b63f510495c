// PRBS7 checker of the slice (the sequence and its word order: prbs7_run.sv).
// Self-synchronising checker of N bits a word: each bit is predicted from the 7 bits before it in the received
// stream (b[k] = b[k-7] ^ b[k-6]), so it needs no seed and re-synchronises within 7 bits; one wrong bit is
// counted three times (as itself and in the two predictions that it feeds).
module prbs7_selfsync #(parameter int N = 32) (
  input  logic         clk,
  input  logic         rst,
  input  logic         valid,
  input  logic [N-1:0] bits,     // stream order, bit 0 first
  output logic [N-1:0] err,      // combinational: bits that break the recurrence
  output logic [6:0]   hist_next // the last 7 bits after this word, [0] the newest
);
  logic [6:0] hist;              // the last 7 bits before this word, [0] the newest
  // ext[j+7] = b[j], j = -7 .. N-1 (ext[6] = hist[0], the newest bit before the word); b[k] is predicted as
  // b[k-7] ^ b[k-6] = ext[k] ^ ext[k+1]
  logic [N+6:0] ext;
  assign ext = {bits, hist[0], hist[1], hist[2], hist[3], hist[4], hist[5], hist[6]};
  assign err = ext[N+6:7] ^ ext[N-1:0] ^ ext[N:1];
  for (genvar i = 0; i < 7; i++) begin : g_hist
    assign hist_next[i] = bits[N-1-i];
  end
  always_ff @(posedge clk or posedge rst)
    if (rst) hist <= '0;
    else if (valid) hist <= hist_next;
endmodule

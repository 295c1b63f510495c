// PRBS7 of the slice: x^7 + x^6 + 1, the lane's sequence (measure/prbs.py): state s, s[0] the newest bit, the next
// bit s[6] ^ s[5]. A word carries 32 bits in stream order (bit 0 first); symbol k of a word is bits 2k (msb) and
// 2k+1 (lsb), level = 2 msb + lsb.
//
// prbs7_run: N bits of the sequence from a state, and the state after them (combinational).
// prbs7_gen: the generator, 32 bits a word, with an error injection input (flips bit 0 of one word).
// prbs7_selfsync: the self-synchronising checker.

module prbs7_run #(parameter int N = 32) (   // N <= 32
  input  logic [6:0]   s,
  output logic [N-1:0] bits,
  output logic [6:0]   s_next
);
  // The sequence is linear in its state: bit k after state s is parity(RUN_MASK[k] & s). The masks are the
  // recurrence unrolled (bit 0: s[6] ^ s[5], mask 7'h60; verif/prbs_ref.py recomputes them); written out so
  // that the bits are reduction XORs, not a chain of N dependent steps.
  localparam logic [223:0] RUN_MASK = {7'h5C, 7'h79, 7'h33, 7'h66, 7'h0D, 7'h1A, 7'h34, 7'h68, 7'h11, 7'h22,
    7'h44, 7'h49, 7'h53, 7'h67, 7'h0F, 7'h1E, 7'h3C, 7'h78, 7'h31, 7'h62, 7'h05, 7'h0A, 7'h14, 7'h28, 7'h50,
    7'h61, 7'h03, 7'h06, 7'h0C, 7'h18, 7'h30, 7'h60};      // bit k at [7k+6:7k]
  for (genvar k = 0; k < N; k++) begin : g_bit
    assign bits[k] = ^(RUN_MASK[7*k +: 7] & s);
  end
  for (genvar i = 0; i < 7; i++) begin : g_next
    assign s_next[i] = bits[N-1-i];
  end
endmodule

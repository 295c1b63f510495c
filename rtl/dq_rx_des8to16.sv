// 8:16 deserialiser of one DQ: rx_demux1to2 hands over q0..q23 with its ck1g75 (all q change after a rising edge
// of ck1g75 and are stable at the next one, so they are sampled on the rising edge). q(3m+t) is symbol m
// (0..7) of the half-word, threshold t (0 low, 1 mid, 2 high). Two half-words make one word of 16 symbols:
// raw[23:0] the first half, raw[47:24] the second (symbol m of the word: raw[3m+2:3m]). Which pair of halves
// makes a word is the phase of the half toggle after reset; the word aligner (dq_word_align) finds the symbol
// offset of the transmitted words later, and the PRBS checkers do not depend on it.
// The 1.75 GHz side holds the capture register, the half toggle, the first-half register, the write's staging
// register, the FIFO's four entries and its write pointer; the thermometer decode is on the word side (dq_core).
// The crossing to the word clock is a 4-entry FIFO with Gray pointers; the word side reads an entry whenever
// there is one (raw_valid), so it keeps up with the 1.75 GHz side at the same average rate.

module dq_rx_des8to16 (
  input  logic        ck1g75,     // rx_demux1to2's half-word clock
  input  logic        rst_a,      // asynchronous reset, released in the ck1g75 domain here
  input  logic [23:0] q,          // rx_demux1to2 q0..q23 (q[0] = q0)
  input  logic        clk,        // word clock
  input  logic        rst_w,      // word-domain reset (synchronised)
  output logic [47:0] raw,        // two half-words of decisions
  output logic        raw_valid,  // raw holds a new word this cycle
  output logic        overrun     // sticky, in the word domain: the word side fell behind
);
  // ---- 1.75 GHz side ----
  logic rst_r, rst_r1;
  always_ff @(posedge ck1g75 or posedge rst_a)
    if (rst_a) begin rst_r1 <= 1'b1; rst_r <= 1'b1; end
    else       begin rst_r1 <= 1'b0; rst_r <= rst_r1; end

  logic [23:0] q_r, first;
  logic        half, full, orun_r;
  logic [2:0]  wbin, wgray, rgray_r1, rgray_r;
  logic [2:0]  rbin, rgray, wgray_w;   // word side (below)
  logic [47:0] mem [4];
  assign wgray = wbin ^ (wbin >> 1);
  assign full  = (wgray == {~rgray_r[2:1], rgray_r[0]});
  always_ff @(posedge ck1g75 or posedge rst_r)
    if (rst_r) begin
      q_r <= '0; first <= '0; half <= 1'b0; wbin <= '0; rgray_r1 <= '0; rgray_r <= '0; orun_r <= 1'b0;
    end else begin
      q_r <= q;
      rgray_r1 <= rgray; rgray_r <= rgray_r1;
      if (!half) first <= q_r;
      else if (!full) wbin <= wbin + 3'd1;
      else orun_r <= 1'b1;
      half <= ~half;
    end
  // the write, registered: the word of the two halves, the entry and the enable are taken at the edge where the
  // pointer moves, and the entry is written at the next edge. The full flag then drives five flops (the pointer,
  // the enable, the overrun flag) rather than the 48 x 4 entry enables, a path that missed the slow corner after
  // global routing in the stock flow (docs/failures/flow-rx-fifo-write-path.md). The entry is written half a word
  // after its pointer moves; the word side reads it no sooner than two word periods after the move (the
  // pointer's two-flop synchroniser).
  logic [47:0] wdata_r;
  logic [1:0]  widx_r;
  logic        wen_r;
  always_ff @(posedge ck1g75 or posedge rst_r)
    if (rst_r) begin wen_r <= 1'b0; widx_r <= '0; end
    else begin wen_r <= half && !full; widx_r <= wbin[1:0]; end
  always_ff @(posedge ck1g75)
    if (half) wdata_r <= {q_r, first};
  always_ff @(posedge ck1g75)
    if (wen_r) mem[widx_r] <= wdata_r;

  // ---- word side ----
  logic       empty;
  assign rgray = rbin ^ (rbin >> 1);
  assign empty = (wgray_w == rgray);
  sync2 #(.W(3)) u_wg (.clk(clk), .rst(rst_w), .d(wgray), .q(wgray_w));
  sync2 #(.W(1)) u_or (.clk(clk), .rst(rst_w), .d(orun_r), .q(overrun));
  always_ff @(posedge clk or posedge rst_w)
    if (rst_w) begin rbin <= '0; raw <= '0; raw_valid <= 1'b0; end
    else begin
      raw_valid <= !empty;
      if (!empty) begin
        raw  <= mem[rbin[1:0]];
        rbin <= rbin + 3'd1;
      end
    end
endmodule

// Word aligner of one DQ: the received stream's words start wherever the hand-overs put them; this finds the
// symbol offset s (0..15) at which the transmitted words start. During alignment the transmitter sends a marker
// word over and over (MARKER below: 16 symbols whose 16 rotations differ, so one offset matches). The recovered
// word is window symbols s .. s+15 of the last two received words {this, previous}: the previous word's symbols
// s..15 and this word's 0..s-1 (one word of latency at most), taken by one shifter and registered.
// The search slips: it tries one offset at a time through that same shifter, and compares the registered word
// with the marker (one comparator). An offset whose word matches in align_words consecutive words is kept; a
// mismatch moves to the next offset (the word in flight, taken at the old offset, is not compared).
// Bounded: at most 16 x (align_words + 1) words for a marker that arrives, within the sequencer's time-out of the
// mission step (256 words at reset, align_words 4: at most 80).

module dq_word_align (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,        // pulse: search for the offset
  input  logic        valid,
  input  logic [31:0] bits,         // decoded word, stream order
  input  logic [7:0]  align_words,  // >= 1
  input  logic        ovr_en,       // use ovr_off instead of the found offset
  input  logic [3:0]  ovr_off,
  output logic        busy,
  output logic        done,
  output logic [3:0]  off,
  output logic [31:0] word,         // recovered word (registered)
  output logic        word_valid
);
  // symbols 3 0 1 2 2 3 0 0 1 3 3 1 0 2 1 0 (symbol k: bit 2k msb, 2k+1 lsb)
  localparam logic [31:0] MARKER = 32'h24BE0D63;
  logic [31:0] prev;
  logic [63:0] win;
  logic [3:0]  cand, off_found, sel;
  logic [7:0]  cnt;
  logic        searching, skip;

  assign win = {bits, prev};
  assign sel = ovr_en ? ovr_off : (searching ? cand : off_found);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      prev <= '0; searching <= 1'b0; done <= 1'b0; cnt <= '0; cand <= '0; off_found <= '0; skip <= 1'b0;
      word <= '0; word_valid <= 1'b0;
    end else begin
      word_valid <= 1'b0;
      if (valid) begin
        prev       <= bits;
        word       <= win[32'(sel) * 2 +: 32];
        word_valid <= 1'b1;
      end
      if (start) begin searching <= 1'b1; done <= 1'b0; cnt <= '0; cand <= '0; skip <= 1'b1; end
      else if (searching && word_valid) begin
        if (skip) skip <= 1'b0;
        else if (word == MARKER) begin
          if (cnt + 8'd1 >= align_words) begin
            searching <= 1'b0; done <= 1'b1; off_found <= cand; cnt <= '0;
          end else cnt <= cnt + 8'd1;
        end else begin
          cnt <= '0; cand <= cand + 4'd1; skip <= 1'b1;
        end
      end
    end

  assign busy = searching;
  assign off  = sel;
endmodule

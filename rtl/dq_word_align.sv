// Word aligner of one DQ: the received stream's words start wherever the hand-overs put them; this finds the
// symbol offset s (0..15) at which the transmitted words start. During alignment the transmitter sends a marker
// word over and over (MARKER below: 16 symbols whose 16 rotations differ, so one offset matches); the window of
// the last two received words {this, previous} is compared with the marker at every offset, and the offset that
// matched in align_words consecutive words is kept. The recovered word is then window symbols s .. s+15, which
// is the previous word's symbols s..15 and this word's 0..s-1 (one word of latency at most).
// Bounded by the sequencer's time-out of the mission step.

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
  logic [3:0]  cand, found;
  logic        one;
  logic [7:0]  cnt;
  logic        searching;
  logic [3:0]  off_found;

  assign win = {bits, prev};
  // the first offset at which the window holds the marker, and whether there is one
  logic [15:0] hit;
  for (genvar s = 0; s < 16; s++) begin : g_hit
    assign hit[s] = (win[2*s +: 32] == MARKER);
  end
  function automatic logic [4:0] first_hit(input logic [15:0] h);
    for (int s = 0; s < 16; s++)
      if (h[s]) return {1'b1, 4'(s)};
    return 5'd0;
  endfunction
  assign {one, cand} = first_hit(hit);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      prev <= '0; searching <= 1'b0; done <= 1'b0; cnt <= '0; found <= '0; off_found <= '0;
      word <= '0; word_valid <= 1'b0;
    end else begin
      word_valid <= 1'b0;
      if (valid) begin
        prev       <= bits;
        word       <= win[32'(off) * 2 +: 32];
        word_valid <= 1'b1;
      end
      if (start) begin searching <= 1'b1; done <= 1'b0; cnt <= '0; end
      else if (searching && valid) begin
        if (one && (cnt == 8'd0 || cand == found)) begin
          found <= cand;
          if (cnt + 8'd1 >= align_words) begin
            searching <= 1'b0; done <= 1'b1; off_found <= cand; cnt <= '0;
          end else cnt <= cnt + 8'd1;
        end else cnt <= '0;
      end
    end

  assign busy = searching;
  assign off  = ovr_en ? ovr_off : off_found;
endmodule

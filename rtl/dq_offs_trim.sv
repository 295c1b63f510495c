// Offset trim of one DQ's twelve slicers (rx_slicer's tr0..tr5), trained in the foreground before threshold
// adaptation. While the engine runs, `cal` is high: rx_ctle joins its two attenuated gate nodes, so that every
// slicer sees only the CTLE's own offset at its inputs, and dq_core drives every DAC at CAL_CODE, whose reference
// is half a DAC step above zero (rx_refdac: p - n = alpha vdd (2k - 127) / 128). Slicer i = 3p + t decides
// raw[3m + t] for the symbols m of a word with m % 4 == p: four decisions a word.
// Search: successive approximation, most significant bit first, threshold by threshold (t = 0, 1, 2), each on its
// four slicers (phases 0..3) at once, so that four counters serve the twelve slicers. Bit b of a code is set on top
// of the bits already decided; after `settle` words (the decisions in flight through the deserialiser
// and the hand-over are those of the code before) the slicer's decisions are counted over `win` words (4 win
// decisions); where more than half of them are 1 the slicer's threshold lies below its input, and since raising
// the code raises the threshold (cells/rx_slicer.sp) the bit stays set; otherwise it is cleared. Six bits, six
// windows a threshold: the code ends within one step of the code whose threshold meets the input (the input's noise, the
// slicer's own and its reference's, decides a tie). A code that ends at 0 or 63 (an offset beyond the trim's
// range) sets `sat`, and the sequencer fails the step (fail code 5).
// Length: 3 x 6 x (settle + win) words, the same for every DQ; the engines of all DQs run at once. (With twelve
// counters, all slicers at once, the engine was 2352 cells a DQ at synthesis and the top missed its slow corner
// after placement by 47 ps on the bus's path into the wider DQ blocks: docs/failures/flow-dac-code-cal-mux.md.)
// The codes live in this module's registers, which drive the slicers; `wr_en` writes them (a phase at a time:
// wr_p, wr_code = {high, mid, low} in bytes) while the engine is idle.

module dq_offs_trim (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,        // pulse: begin
  input  logic [47:0] raw,          // the received word's decisions (symbol m: raw[3m+2:3m] = high, mid, low)
  input  logic        raw_valid,
  input  logic [7:0]  settle,       // words after each trial before counting (>= 1)
  input  logic [5:0]  win,          // words counted a bit (>= 1)
  input  logic        wr_en,
  input  logic [1:0]  wr_p,
  input  logic [23:0] wr_code,      // [5:0] low, [13:8] mid, [21:16] high
  output logic [71:0] trim,         // slicer i = 3p + t at [6i+5:6i]
  output logic        cal,          // the engine runs (a flop): rx_ctle's inputs joined, the DACs at CAL_CODE
  output logic        done,         // level: the last training ended (until the next start)
  output logic        sat           // the last training left a code at 0 or 63
);
  localparam logic [5:0] RST_CODE = 6'd32;    // zero trim (cells/rx_slicer.sp)
  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT} state_t;
  state_t      state;
  logic [5:0]  m;                    // the bit under trial, one-hot (bit 5 first)
  logic [7:0]  wcnt;
  logic [5:0]  c [12];
  logic [1:0]  tsel;                 // the threshold served: its four slicers (phases 0..3) at once
  logic [7:0]  ones [4];            // the served slicers' 1-decisions in this window (at most 4 x 63)
  logic [8:0]  half;                // 2 win: half of the decisions counted
  logic [15:0] rt;                  // the served threshold's decisions of this word (symbol m at [m])
  // the word's decisions and valid, registered here: the deserialiser's flops feed the counters through a stage of
  // their own (the adders and the decision after the served threshold's choice took the slowest path of the
  // logic at synthesis, 48.6 ps of slack at the slow corner, with no wires)
  logic [47:0] raw_r;
  logic        valid_r;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin raw_r <= '0; valid_r <= 1'b0; end
    else begin
      valid_r <= raw_valid;
      if (raw_valid) raw_r <= raw;
    end

  assign half = {2'd0, win, 1'b0};
  always_comb begin
    for (int n = 0; n < 12; n++) trim[6*n +: 6] = c[n];
    for (int k = 0; k < 16; k++) rt[k] = raw_r[3*k + 32'(tsel)];
  end

  // phase p's slicer's 1-decisions in this word: symbols m = p, p + 4, p + 8, p + 12
  function automatic logic [2:0] ones_of(input logic [15:0] r, input int p);
    return 3'(r[p]) + 3'(r[p+4]) + 3'(r[p+8]) + 3'(r[p+12]);
  endfunction

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; m <= '0; tsel <= '0; wcnt <= '0; done <= 1'b0; sat <= 1'b0; cal <= 1'b0;
      for (int n = 0; n < 12; n++) c[n] <= RST_CODE;
      for (int p = 0; p < 4; p++) ones[p] <= '0;
    end else begin
      case (state)
        S_IDLE: begin
          if (start) begin
            state <= S_SETTLE; m <= 6'b100000; tsel <= '0; wcnt <= '0; done <= 1'b0; sat <= 1'b0; cal <= 1'b1;
            for (int n = 0; n < 12; n++) c[n] <= 6'b100000;
            for (int p = 0; p < 4; p++) ones[p] <= '0;
          end else if (wr_en)
            for (int t = 0; t < 3; t++) c[3*wr_p + t] <= wr_code[8*t +: 6];
        end
        S_SETTLE: if (valid_r) begin
          if (wcnt + 8'd1 >= settle) begin state <= S_COUNT; wcnt <= '0; end
          else wcnt <= wcnt + 8'd1;
        end
        S_COUNT: if (valid_r) begin
          if (wcnt + 8'd1 >= {2'd0, win}) begin
            // this word is the window's last: decide the trial bit of the served codes on their counts with this
            // word's ones (cleared unless more than half were 1), and set the next bit on trial
            for (int p = 0; p < 4; p++) begin
              logic [8:0] tot;
              logic [5:0] nc;
              tot = 9'(ones[p]) + 9'(ones_of(rt, p));
              nc = ((tot > half) ? c[3*p + 32'(tsel)] : (c[3*p + 32'(tsel)] & ~m)) | (m >> 1);
              c[3*p + 32'(tsel)] <= nc;
              ones[p] <= '0;
              if (m[0] && (nc == 6'd0 || nc == 6'd63)) sat <= 1'b1;
            end
            wcnt <= '0;
            if (!m[0]) begin state <= S_SETTLE; m <= m >> 1; end
            else if (tsel == 2'd2) begin state <= S_IDLE; done <= 1'b1; cal <= 1'b0; end
            else begin state <= S_SETTLE; m <= 6'b100000; tsel <= tsel + 2'd1; end
          end else begin
            wcnt <= wcnt + 8'd1;
            for (int p = 0; p < 4; p++) ones[p] <= ones[p] + 8'(ones_of(rt, p));
          end
        end
        default: state <= S_IDLE;
      endcase
    end
endmodule

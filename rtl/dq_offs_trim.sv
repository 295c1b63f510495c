// Offset trim of one DQ's twelve slicers (rx_slicer's tr0..tr5), trained in the foreground before threshold
// adaptation. While the engine runs, `cal` is high: rx_ctle joins its two attenuated gate nodes (rx_slice's port cal),
// and dq_core drives every DAC at CAL_CODE, whose reference is half a DAC step above zero (rx_refdac: p - n =
// alpha vdd (2k - 127) / 128). The join holds the gates together only against what changes slowly: it is about
// 5 kohm into rx_ctle's 1 pF reference gate, while the data reach the in-side gate through its attenuator's 79 fF
// (about 290 ohm at 7 GHz), so a line that carries data puts the data on the slicers' input with cal high almost as
// with cal low (the CTLE's output 68 mV rms against 73 over PRBS7 at tt, a design-work run of rx_term, rx_ctle and
// channel_dq; docs/failures/rx_slice-ctle-cal-tied-low.md). So while the slicers are trimmed the engine also puts
// out `hold`, and dq_core sends the steady word HOLD_WORD (every symbol level 1) in place of PRBS7: the slicers
// then see the CTLE's own offset (benches/rx_slice_cal.sp, at every corner).
// Timing of a training (words counted on raw_valid):
//   run-in   LEAD_WORDS words, cal and hold high: the join pulls the reference gate from its own value to the
//            in-side gate's at the held level; the slicers' input settles from the CTLE's output at that level to
//            the offset within 0.4 mV at ss (64 words after cal rises, benches/rx_slice_cal.sp's first window);
//   search   the twelve codes, as below, cal and hold high;
//   restore  REST_WORDS words, cal high, hold low: the line carries PRBS7 again and the join brings the reference
//            gate back from the held level to the data's mean with its time constant (about 24 ns at tt, 32 at ss,
//            from the run-in's settling) instead of its own divider's (about 1 us: a release straight from the held
//            level would leave the CTLE's output 32 to 51 mV off at the corners, decaying over microseconds into
//            the delay sweep and the adaptation that follow); then cal falls.
// Slicer i = 3p + t decides raw[3m + t] for the symbols m of a word with m % 4 == p: four decisions a word.
// Search: successive approximation, most significant bit first, threshold by threshold (t = 0, 1, 2), each on its
// four slicers (phases 0..3) at once, so that four counters serve the twelve slicers. Bit b of a code is set on top
// of the bits already decided; after `settle` words (the decisions in flight through the deserialiser
// and the hand-over are those of the code before) the slicer's decisions are counted over `win` words (4 win
// decisions); where more than half of them are 1 the slicer's threshold lies below its input, and since raising
// the code raises the threshold (cells/rx_slicer.sp) the bit stays set; otherwise it is cleared. Six bits, six
// windows a threshold: the code ends within one step of the code whose threshold meets the input (the input's noise, the
// slicer's own and its reference's, decides a tie). A code that ends at 0 or 63 (an offset beyond the trim's
// range) sets `sat`, and the sequencer fails the step (fail code 5).
// Length: LEAD_WORDS + 3 x 6 x (settle + win) + REST_WORDS words, the same for every DQ; the engines of all DQs run
// at once. (With twelve counters, all slicers at once, the engine was 2352 cells a DQ at synthesis and the top missed
// its slow corner after placement by 47 ps on the bus's path into the wider DQ blocks:
// docs/failures/flow-dac-code-cal-mux.md.)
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
  output logic        hold,         // run-in and search (a flop): the transmitter sends HOLD_WORD
  output logic        done,         // level: the last training ended (until the next start)
  output logic        sat           // the last training left a code at 0 or 63
);
  localparam logic [5:0] RST_CODE = 6'd32;    // zero trim (cells/rx_slicer.sp)
  localparam logic [7:0] LEAD_WORDS = 8'd64;  // cal and hold high before the first trial (above)
  localparam logic [7:0] REST_WORDS = 8'd128; // cal high, hold low after the last decision (above)
  typedef enum logic [2:0] {S_IDLE, S_LEAD, S_SETTLE, S_COUNT, S_REST} state_t;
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
      state <= S_IDLE; m <= '0; tsel <= '0; wcnt <= '0; done <= 1'b0; sat <= 1'b0; cal <= 1'b0; hold <= 1'b0;
      for (int n = 0; n < 12; n++) c[n] <= RST_CODE;
      for (int p = 0; p < 4; p++) ones[p] <= '0;
    end else begin
      case (state)
        S_IDLE: begin
          if (start) begin
            state <= S_LEAD; m <= 6'b100000; tsel <= '0; wcnt <= '0; done <= 1'b0; sat <= 1'b0; cal <= 1'b1;
            hold <= 1'b1;
            for (int n = 0; n < 12; n++) c[n] <= 6'b100000;
            for (int p = 0; p < 4; p++) ones[p] <= '0;
          end else if (wr_en)
            for (int t = 0; t < 3; t++) c[3*wr_p + t] <= wr_code[8*t +: 6];
        end
        S_LEAD: if (valid_r) begin
          if (wcnt + 8'd1 >= LEAD_WORDS) begin state <= S_SETTLE; wcnt <= '0; end
          else wcnt <= wcnt + 8'd1;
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
            else if (tsel == 2'd2) begin state <= S_REST; hold <= 1'b0; end
            else begin state <= S_SETTLE; m <= 6'b100000; tsel <= tsel + 2'd1; end
          end else begin
            wcnt <= wcnt + 8'd1;
            for (int p = 0; p < 4; p++) ones[p] <= ones[p] + 8'(ones_of(rt, p));
          end
        end
        S_REST: if (valid_r) begin
          if (wcnt + 8'd1 >= REST_WORDS) begin state <= S_IDLE; wcnt <= '0; done <= 1'b1; cal <= 1'b0; end
          else wcnt <= wcnt + 8'd1;
        end
        default: state <= S_IDLE;
      endcase
    end
endmodule

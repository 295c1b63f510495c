// Threshold adaptation of one DQ's twelve slicers (phase p = 0..3, threshold t = 0 low, 1 mid, 2 high) on
// training data, with the PRBS reference locked (dq_core supplies the level that was sent for each received
// symbol). Symbol m of a received word was taken by phase m % 4 (rx_demux1to2 order), and slicer (p, t)'s
// decision on it is raw[3m + t].
// Before the reference locks, the mid slicers track the median of all their samples (blind), which lies between
// levels 1 and 2, so that the msb decisions come right whatever the slicers' offsets and the reference can lock.
// Method: threshold t sits between levels t and t+1. Each slicer first tracks the median of level t as it sees
// it (for a symbol of that level: code up when the slicer says above, down when it says below), then the median
// of level t+1, and its code becomes the mean of the two medians. The slicer's own offset and its DAC's errors
// are inside the loop, so they cancel. The DAC's threshold rises with its code (7 bits).
// The votes of a word (up to four symbols of that phase) go into an integrator; the code moves one step when the
// integrator reaches +-k, so it settles within a step of the median and dithers around it. Over the last 64
// words of each of the two tracking phases the code is summed; the final code is (sum_lo + sum_hi) / 128,
// rounded, which is the mean of the two medians to half a step.
// Bounded: each tracking phase lasts track_words words (at least 64 are used); the wait for the reference's lock
// is bounded by the sequencer's time-out of this step.
// sat: a final code at 0 or 127 (the step fails). clip: a tracked median sat at an end of the DAC's range (an
// outer level beyond it: the mean is then pulled towards the middle by half of what lies beyond; status only).

module dq_thr_adapt #(
  parameter logic [6:0] RST_LO = 7'd39, RST_MID = 7'd63, RST_HI = 7'd88  // -81 / -1 / +81 mV: rx_refdac's codes nearest the CTLE's mid-levels at tt
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,        // pulse: begin (codes start from init_code)
  input  logic        locked,       // the PRBS reference is locked
  input  logic        valid,        // a received word this cycle
  input  logic [47:0] raw,          // decisions of the word (symbol m: raw[3m+2:3m])
  input  logic [31:0] exp_bits,     // the bits that were sent for this word (from the reference)
  input  logic [6:0]  k,            // integrator threshold (votes a step), 1..127
  input  logic [11:0] track_words,  // words a tracking phase (>= 64)
  input  logic [83:0] init_code,    // codes to start from (slicer i = 3p + t at [7i+6:7i])
  output logic [83:0] code,         // the codes the DACs get (slicer i at [7i+6:7i])
  output logic        busy,
  output logic        done,         // level, from the end of the adaptation until the next start
  output logic        sat,
  output logic        clip
);
  typedef enum logic [2:0] {S_IDLE, S_LOCK, S_LO, S_HI, S_FIN} state_t;
  state_t state;
  logic [11:0] wcnt;
  logic [6:0]  c   [12];
  logic signed [8:0] acc [12];         // |acc| < k + 4 <= 131
  logic [13:0] sum [12];              // up to 128 codes of at most 127: 16256 < 2^14
  logic        sat_seen, clip_seen;
  logic [1:0]  lvl [16];
  logic signed [3:0] vote [12], vote_blind [12];
  logic signed [8:0] kk;
  logic        last64;

  assign kk     = $signed({2'b0, k});
  assign last64 = (wcnt >= track_words - 12'd64);
  assign busy   = (state != S_IDLE);

  // votes of this word: slicer i = 3p + t looks at symbols m = p, p+4, p+8, p+12 whose sent level is the one
  // being tracked (t while tracking the lower level, t+1 while tracking the upper)
  logic hi_phase;
  assign hi_phase = (state == S_HI);
  for (genvar m = 0; m < 16; m++) begin : g_lvl
    assign lvl[m] = {exp_bits[2*m], exp_bits[2*m+1]};
  end
  for (genvar i = 0; i < 12; i++) begin : g_vote
    localparam int P = i / 3, T = i % 3;
    logic [3:0] sel, dec;
    for (genvar j = 0; j < 4; j++) begin : g_sym
      assign sel[j] = (lvl[4*j + P] == (hi_phase ? 2'(T + 1) : 2'(T)));
      assign dec[j] = raw[3*(4*j + P) + T];
    end
    // +1 for each selected symbol decided above, -1 for each decided below
    logic [3:0] up, dn;
    logic [2:0] nup, ndn;
    assign up  = sel & dec;
    assign dn  = sel & ~dec;
    assign nup = 3'(up[0]) + 3'(up[1]) + 3'(up[2]) + 3'(up[3]);
    assign ndn = 3'(dn[0]) + 3'(dn[1]) + 3'(dn[2]) + 3'(dn[3]);
    assign vote[i] = $signed({1'b0, nup}) - $signed({1'b0, ndn});
    // before the reference locks: a mid slicer's votes on every symbol of its phase (blind: the median of all
    // four levels lies between levels 1 and 2, so this puts the mid threshold into the mid sub-eye, whatever
    // the slicer's offset, and lets the msb reference lock)
    logic [2:0] nall;
    assign nall = 3'(dec[0]) + 3'(dec[1]) + 3'(dec[2]) + 3'(dec[3]);
    assign vote_blind[i] = (T == 1) ? $signed({1'b0, nall}) - $signed({1'b0, 3'd4 - nall}) : 4'sd0;
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; wcnt <= '0; done <= 1'b0; sat_seen <= 1'b0; clip_seen <= 1'b0;
      for (int i = 0; i < 12; i++) begin
        c[i]   <= (i % 3 == 0) ? RST_LO : (i % 3 == 1) ? RST_MID : RST_HI;
        acc[i] <= '0; sum[i] <= '0;
      end
    end else begin
      if (start) begin
          state <= S_LOCK; done <= 1'b0; sat_seen <= 1'b0; clip_seen <= 1'b0; wcnt <= '0;
          for (int i = 0; i < 12; i++) begin c[i] <= init_code[7*i +: 7]; acc[i] <= '0; sum[i] <= '0; end
      end else case (state)
        S_IDLE: ;
        S_LOCK: if (locked) begin
          state <= S_LO; wcnt <= '0;
          for (int i = 0; i < 12; i++) acc[i] <= '0;
        end else if (valid) begin
          for (int i = 0; i < 12; i++) begin
            if (acc[i] + 9'(vote_blind[i]) >= kk) begin
              acc[i] <= '0;
              if (c[i] != 7'd127) c[i] <= c[i] + 7'd1;
            end else if (acc[i] + 9'(vote_blind[i]) <= -kk) begin
              acc[i] <= '0;
              if (c[i] != 7'd0) c[i] <= c[i] - 7'd1;
            end else acc[i] <= acc[i] + 9'(vote_blind[i]);
          end
        end
        S_LO, S_HI: if (valid) begin
          for (int i = 0; i < 12; i++) begin
            if (acc[i] + 9'(vote[i]) >= kk) begin
              acc[i] <= '0;
              if (c[i] != 7'd127) c[i] <= c[i] + 7'd1; else clip_seen <= 1'b1;
            end else if (acc[i] + 9'(vote[i]) <= -kk) begin
              acc[i] <= '0;
              if (c[i] != 7'd0) c[i] <= c[i] - 7'd1; else clip_seen <= 1'b1;
            end else acc[i] <= acc[i] + 9'(vote[i]);
            if (last64) sum[i] <= sum[i] + 14'(c[i]);
          end
          if (wcnt == track_words - 12'd1) begin
            wcnt <= '0;
            for (int i = 0; i < 12; i++) acc[i] <= '0;
            if (state == S_LO) state <= S_HI; else state <= S_FIN;
          end else wcnt <= wcnt + 12'd1;
        end
        S_FIN: begin
          // mean of the two medians: (sum_lo + sum_hi) / 128, rounded
          for (int i = 0; i < 12; i++) begin
            c[i] <= 7'((15'(sum[i]) + 15'd64) >> 7);
            if (((15'(sum[i]) + 15'd64) >> 7) == 15'd0 || ((15'(sum[i]) + 15'd64) >> 7) >= 15'd127)
              sat_seen <= 1'b1;
          end
          state <= S_IDLE; done <= 1'b1;
        end
        default: state <= S_IDLE;
      endcase
    end

  assign sat  = sat_seen & done;
  assign clip = clip_seen;
  always_comb
    for (int i = 0; i < 12; i++) code[7*i +: 7] = c[i];
endmodule

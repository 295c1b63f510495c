// Threshold adaptation of the slicers of every DQ: one engine, shared by the DQs. DQ d's twelve slicers are
// (phase p = 0..3, threshold t = 0 low, 1 mid, 2 high); symbol m of a received word was taken by phase m % 4
// (rx_demux1to2 order), and slicer (p, t)'s decision on it is raw[3m + t]. Each DQ's PRBS reference (dq_core,
// locked) supplies the level that was sent for each received symbol.
// The codes live in each DQ's DAC registers (dq_core), which drive its DACs; this engine reads them and writes
// the served ones. Adaptation starts from what they hold and leaves its result in them.
// The engine has four lanes, lane q for phase q (each lane sees only its phase's four symbols of a word); it
// serves one DQ at a time (d = 0 .. NDQ-1) and, within it, threshold t = 0, 1, 2 in turn on all four phases at
// once. Threshold t sits between levels t and t+1: for slicer (q, t) lane q first tracks the median of level t
// as the slicer sees it (for a symbol of that level: a vote up when the slicer says above, down when it says
// below), then the median of level t+1, and the code becomes the mean of the two medians. The slicer's own
// offset and its DAC's errors are inside the loop, so they cancel. A lane's votes of a word (up to four symbols)
// are registered (stage 1: the served DQ's word and reference, an NDQ:1 choice, the served threshold's decisions,
// a 3:1 choice, the levels sent and the counts) and then go into its integrator (stage 2); the code moves one
// step when the integrator reaches +-k. The step is 4 codes over the first quarter of a tracking phase, 2 over
// the second and 1 over the second half (a median up to about 48 codes away is reached within the first quarter
// at k = 4 and one vote a word, and the code settles before the averaging; the step size is registered, a word
// behind the count); over the last 64 words of each
// tracking phase the code is summed, and the final code is (sum_lo + sum_hi + 64) / 128, the mean of the two
// medians to half a step. The vote in flight when the engine moves on is dropped. The writes into the DQ's
// registers are registered (stage 3); until one lands, the lane takes the code it wrote.
// Before the served DQ's reference locks, the four lanes serve its four mid slicers on blind votes (every symbol
// of the phase: the median of all four levels lies between levels 1 and 2), so that the msb decisions come right
// whatever the slicers' offsets and the reference can lock.
// Length: NDQ x 3 x 2 x track_words words after the locks (track_words >= 128, the register's floor), and each
// DQ's wait for its reference's lock; bounded by the sequencer's time-out of this step.
// sat[d]: a final code of DQ d at 0 or 127 (the step fails). clip[d]: a tracked median of DQ d sat at an end of
// the DAC's range (an outer level beyond it: the mean is then pulled towards the middle by half of what lies
// beyond; status only). done[d]: DQ d adapted.

module thr_adapt #(
  parameter int NDQ = 8
) (
  input  logic              clk,
  input  logic              rst,
  input  logic              start,        // pulse: begin (from the codes in the registers)
  input  logic [NDQ-1:0]    locked,       // each DQ's PRBS reference is locked
  input  logic [NDQ-1:0]    valid,        // each DQ's received word this cycle
  input  logic [48*NDQ-1:0] raw,          // each DQ's decisions (symbol m: raw[3m+2:3m])
  input  logic [32*NDQ-1:0] exp_bits,     // the bits that were sent for each DQ's word (its reference)
  input  logic [84*NDQ-1:0] codes,        // every DQ's DAC codes (slicer i = 3p + t at [7i+6:7i])
  input  logic [6:0]        k,            // integrator threshold (votes a step), 1..127
  input  logic [11:0]       track_words,  // words a tracking phase (>= 128)
  output logic              busy,         // the engine owns the DAC registers (its last write lands a cycle after)
  output logic [NDQ-1:0]    wr_dq,        // the DQ whose codes the engine writes this cycle (one-hot, or none)
  output logic [1:0]        wr_t,         // the threshold written
  output logic [3:0]        wr_p,         // the phases written
  output logic [27:0]       wr_code,      // phase q's new code at [7q+6:7q]
  output logic              all_done,     // level, from the end of the adaptation until the next start
  output logic [NDQ-1:0]    done,
  output logic [NDQ-1:0]    sat,
  output logic [NDQ-1:0]    clip
);
  localparam int DW = (NDQ > 1) ? $clog2(NDQ) : 1;
  typedef enum logic [2:0] {S_IDLE, S_BLIND, S_LO, S_HI, S_FIN} state_t;
  state_t state;
  logic [DW-1:0] d;                  // the DQ served
  logic [1:0]    t;                  // the threshold served
  logic [11:0]   wcnt;

  assign busy = (state != S_IDLE);

  // the served DQ's word, reference and codes
  logic [47:0] raw_d;
  logic [31:0] exp_d;
  logic [83:0] codes_m, codes_q;
  logic        valid_d, locked_d;
  assign raw_d    = raw[48*d +: 48];
  assign exp_d    = exp_bits[32*d +: 32];
  assign valid_d  = valid[d];
  assign locked_d = locked[d];

  logic [1:0]  target;
  logic [2:0]  step;                 // registered: one word behind wcnt (the step size changes at its quarters)
  logic [11:0] w_last, w_avg;        // track_words - 1 and - 64, registered at the start
  logic        last_word, last64, serve_change, tracking;
  assign target    = (state == S_HI) ? 2'(t + 2'd1) : t;
  assign tracking  = (state == S_LO) || (state == S_HI);
  assign last_word = valid_d && tracking && (wcnt == w_last);
  assign last64    = (wcnt >= w_avg);
  always_ff @(posedge clk or posedge rst)
    if (rst) begin step <= 3'd4; w_last <= '0; w_avg <= '0; end
    else begin
      if (start) begin w_last <= track_words - 12'd1; w_avg <= track_words - 12'd64; end
      step <= (state == S_BLIND || wcnt >= {1'b0, track_words[11:1]}) ? 3'd1 :
              (wcnt >= {2'b0, track_words[11:2]}) ? 3'd2 : 3'd4;
    end
  // the engine moves on (the vote in flight belongs to what it served before)
  assign serve_change = (state == S_BLIND && locked_d) || last_word || (state == S_FIN);

  // the served DQ's codes, registered here (codes_q): what its DAC registers hold after each edge, that is their
  // value through the NDQ:1 choice with the engine's own write of the cycle merged in (the DQ's register takes it
  // at the same edge). The lanes read codes_q instead of the registers across the die (the choice of the DQ, then
  // a lane's adder and sums in one cycle missed the slow corner after global routing in the stock flow:
  // docs/failures/flow-paths-across-the-die.md). codes_q lags the choice by a cycle when d changes (at the start
  // and on to the next DQ): no lane reads a code in that cycle (no vote is valid in it).
  always_comb begin
    codes_m = codes[84*d +: 84];
    for (int q = 0; q < 4; q++)
      if (wr_p[q] && wr_dq[d]) codes_m[7*(3*q + 32'(wr_t)) +: 7] = wr_code[7*q +: 7];
  end
  always_ff @(posedge clk or posedge rst)
    if (rst) codes_q <= '0;
    else     codes_q <= codes_m;

  logic [3:0]  l_up, l_dn, l_clip, l_end;   // lane q moves its code up or down; it holds at an end; a mean at an end
  logic [6:0]  l_new [4];
  logic [DW-1:0] wr_d;

  for (genvar q = 0; q < 4; q++) begin : g_lane
    // ---- stage 1: the served slicer's decisions and the levels sent, and the votes ----
    logic [3:0] dec, sel, v_up, v_dn;
    for (genvar j = 0; j < 4; j++) begin : g_sym
      logic [2:0] d3;
      logic [1:0] lv;
      assign d3     = raw_d[3*(4*j + q) +: 3];
      assign lv     = {exp_d[2*(4*j + q)], exp_d[2*(4*j + q) + 1]};   // level = 2 msb + lsb
      assign dec[j] = d3[t];
      assign sel[j] = (lv == target);
    end
    logic [2:0] n_up, n_dn, n_all;
    assign v_up  = dec & sel;
    assign v_dn  = ~dec & sel;
    assign n_up  = 3'(v_up[0]) + 3'(v_up[1]) + 3'(v_up[2]) + 3'(v_up[3]);
    assign n_dn  = 3'(v_dn[0]) + 3'(v_dn[1]) + 3'(v_dn[2]) + 3'(v_dn[3]);
    assign n_all = 3'(dec[0]) + 3'(dec[1]) + 3'(dec[2]) + 3'(dec[3]);

    logic signed [3:0] vote;         // registered: -4..4
    logic              vote_ok;
    always_ff @(posedge clk or posedge rst)
      if (rst) begin vote <= '0; vote_ok <= 1'b0; end
      else begin
        vote_ok <= valid_d && (state == S_BLIND || tracking) && !serve_change && !start;
        vote    <= (state == S_BLIND) ? $signed({1'b0, n_all}) - $signed({1'b0, 3'd4 - n_all})
                                      : $signed({1'b0, n_up}) - $signed({1'b0, n_dn});
      end

    // ---- stage 2: the integrator, the served code and its sums ----
    logic signed [7:0] acc;          // |acc| < k <= 127: it is cleared when it reaches +-k
    logic signed [8:0] acc_n;
    logic [6:0]  c_cur, c_reg;
    logic [7:0]  c_up, c_dn;
    logic [12:0] sum, sum_lo;        // 64 codes of at most 127: 8128 < 2^13
    logic [13:0] mean;               // (sum_lo + sum_hi + 64) / 128 at [13:7]
    // the served code: the DQ's register (its copy codes_q), or the write to it that is under way (the writes are
    // registered)
    assign c_reg = codes_q[7*(3*q + t) +: 7];
    assign c_cur = (wr_p[q] && wr_d == d && wr_t == t) ? wr_code[7*q +: 7] : c_reg;
    assign acc_n = 9'(acc) + 9'(vote);
    assign l_up[q] = vote_ok && (acc_n >= $signed({2'b0, k}));
    assign l_dn[q] = vote_ok && (acc_n <= -$signed({2'b0, k}));
    assign c_up  = 8'(c_cur) + 8'(step);
    assign c_dn  = 8'(c_cur) - 8'(step);
    assign l_clip[q] = l_up[q] ? (c_up > 8'd127) : c_dn[7];
    assign mean  = 14'(sum_lo) + 14'(sum) + 14'd64;
    assign l_end[q] = (mean[13:7] == 7'd0) || (mean[13:7] == 7'd127);
    assign l_new[q] = (state == S_FIN) ? mean[13:7] :
                      l_up[q] ? (l_clip[q] ? 7'd127 : c_up[6:0]) : (l_clip[q] ? 7'd0 : c_dn[6:0]);
    always_ff @(posedge clk or posedge rst)
      if (rst) begin acc <= '0; sum <= '0; sum_lo <= '0; end
      else if (start) begin acc <= '0; sum <= '0; end
      else if (serve_change) begin
        acc <= '0;
        case (state)
          S_LO:    begin sum_lo <= sum + 13'(c_cur); sum <= '0; end   // the lower median's sum, its last word in
          S_HI:    sum <= sum + 13'(c_cur);                           // the last word; S_FIN takes the mean
          default: sum <= '0;                                         // after the mean, or at the lock
        endcase
      end else begin
        if (l_up[q] || l_dn[q]) acc <= '0;
        else if (vote_ok) acc <= acc_n[7:0];
        if (tracking && valid_d && last64) sum <= sum + 13'(c_cur);
      end
    logic unused_l;
    assign unused_l = ^{acc_n[8], mean[6:0]};
  end

  // the writes, registered (stage 3): lane q writes slicer (q, t) of the served DQ a cycle after it moved the code
  always_ff @(posedge clk or posedge rst)
    if (rst) begin wr_p <= '0; wr_t <= '0; wr_d <= '0; wr_dq <= '0; wr_code <= '0; end
    else begin
      wr_p  <= (state == S_FIN) ? 4'hF : busy ? (l_up | l_dn) : 4'h0;
      wr_t  <= t;
      wr_d  <= d;
      wr_dq <= '0;
      if (state == S_FIN || (busy && |(l_up | l_dn))) wr_dq[d] <= 1'b1;
      for (int q = 0; q < 4; q++) wr_code[7*q +: 7] <= l_new[q];
    end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; d <= '0; t <= '0; wcnt <= '0; all_done <= 1'b0; done <= '0; sat <= '0; clip <= '0;
    end else if (start) begin
      state <= S_BLIND; d <= '0; t <= 2'd1; wcnt <= '0; all_done <= 1'b0; done <= '0; sat <= '0; clip <= '0;
    end else begin
      if (tracking && |((l_up | l_dn) & l_clip)) clip[d] <= 1'b1;
      case (state)
        S_IDLE: ;
        S_BLIND: if (locked_d) begin state <= S_LO; t <= '0; wcnt <= '0; end
        S_LO, S_HI:
          if (valid_d) begin
            if (last_word) begin
              wcnt <= '0;
              if (state == S_LO) state <= S_HI; else state <= S_FIN;
            end else wcnt <= wcnt + 12'd1;
          end
        S_FIN: begin
          if (|l_end) sat[d] <= 1'b1;
          if (t != 2'd2) begin state <= S_LO; t <= t + 2'd1; end
          else begin
            done[d] <= 1'b1;
            if (32'(d) == NDQ - 1) begin state <= S_IDLE; all_done <= 1'b1; end
            else begin state <= S_BLIND; d <= d + DW'(1); t <= 2'd1; end
          end
        end
        default: state <= S_IDLE;
      endcase
    end
endmodule

// Three-point ZQ calibration of the PAM4 driver against the external ZQ resistor, after the reference's
// Section 3.3 ("A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces"), equations (3.3.11) to
// (3.3.15), as far as they survive this slice:
// - The ZQ pad carries a replica tx_driver, the external resistor r_zq (always on), a replica rx_term (en and trim
//   from here) and zq_comparator (out = 1 when the pad is above VDDQ/6, VDDQ/3 or VDDQ/2 for rsel 0, 1, 2,
//   decided on the rising edge of zq_clk).
// - The external resistor is the only reference, so the reference's pairs C0/C1 (pull-up alone at VDDQ/6, there
//   against the termination and against the resistor) and C3/C4 (at VDDQ/3) are both taken against the resistor:
//   C0 and C3 count up from code 0 (the first code that lifts the pad above the reference), C1 and C4 count down
//   from the top (the first code that leaves it below). Their sums are 2x + 1 for a crossing at x, so the mean
//   halves the quantisation. The termination's own variation (the reference's Delta terms) is not in them.
// - The pull-up's composite code is shared among mu0, mu1, mu2, whose units are equal: a composite code C
//   (0..93) fills mu0 first, then mu1, then mu2 (C = mu0 + mu1 + mu2), as model/zq.py's composite does.
// - (3.3.11) C_MU0 = 5/6 (C0 + C1)                      survives (pad VDDQ/6 with r_zq alone: 5 r_zq of pull-up)
// - (3.3.12) C_MU1 = 2/3 (C3 + C4) - C_MU0               survives (mu0 + mu1 = 2/3 (C3 + C4) at VDDQ/3)
// - (3.3.13) C_MU2 = C6 - 2/3 (C3 + C4)                  survives (C6: pull-up alone at VDDQ/2, counted up)
// - (3.3.14) becomes C_MD0 = C2: this driver has md1 off at level 1, so level 1 is mu0 + md0; C2 counts md0 up
//   with mu0 at C_MU0 until the pad (mu0 against md0 || r_zq) falls below VDDQ/6.
// - (3.3.15) C_MD1 = C5 survives: md1 counted up with mu0, mu1 at C_MU0, C_MU1 until the pad falls below VDDQ/3
//   (level 2 is mu0 + mu1 + md1). md0's unit is twice md1's; each is counted in its own units.
// - Termination trim (not in the reference): with the pull-up at composite C3 + C4 (twice the conductance that
//   put the pad at VDDQ/3 against r_zq alone, so r_zq-equivalent at that pad voltage) and the replica rx_term
//   enabled, the trim counts up (more conductance) until the pad falls below VDDQ/3, i.e. until the
//   termination in parallel with r_zq is no more than r_zq / 2: the first trim at or below r_zq at VDDQ/3
//   (model/zq.py solve_three_point's term_trim takes the same point and the same rounding).
// The divisions by constants: round(5/6 s) = ((5 s + 3) 171) >> 10 for s = C0 + C1 <= 37 (exact; from 38 on the
// code is beyond 31 and clamps), round(2/3 s) = ((2 s + 1) 171) >> 9 for s = C3 + C4 <= 186 (exact); the derived
// codes come through three registered stages (sums, quotients, differences and clamps: three cycles behind the
// counts, used by the later searches after their settle cycles).
// Each comparison: the replica's inputs (registered) are applied for settle cycles (at least 6), zq_clk is high for
// 2 cycles, and the comparator's out is read through a two-flop synchroniser 3 cycles after zq_clk falls.
// Failure, which is safe: a search that reaches the end of its range without the comparator turning, or that
// turns at its very first code, has its crossing beyond the range (its flag in sat): the calibration stops at
// once with range set (the sequencer's fail code 3). A time-out of the step (abort) stops it the same way. Then
// each code whose searches all ran is put out from them, clamped to 0..31 (a saturated search counts at the end
// it reached, and stands for its pair: C0 at 93 gives C1 = 93, C3 likewise C4: the code clamps toward the
// physical end that the resistor asks for); a code that needs a search that never ran keeps the value it had
// (after reset the driver's typical codes, trim 8). A finished calibration whose derived code was clamped also
// sets range, with every code put out clamped.

module zq_cal (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        abort,
  input  logic [7:0]  settle,        // cycles a code is applied before the comparator's clock (>= 6: the
                                     // derived codes and the replica's registered inputs are 4 cycles behind)
  input  logic        zq_out,        // comparator output (asynchronous to clk: synchronised here)
  output logic [24:0] zq_code,       // replica's codes: [4:0] cmu0, [9:5] cmu1, [14:10] cmu2, [19:15] cmd0, [24:20] cmd1
  output logic [4:0]  zq_on,         // replica's branch inputs: [0] mu0 [1] mu1 [2] mu2 [3] md0 [4] md1
  output logic        zq_term_en,
  output logic [4:0]  zq_term_trim,
  output logic [1:0]  zq_rsel,
  output logic        zq_clk,
  output logic        busy,
  output logic        done,          // level, until the next start
  output logic        range,         // with done: a search saturated, the step timed out, or a code was clamped
  output logic [7:0]  sat,           // per search C0..C6, TERM: its crossing lies beyond its range
  output logic [3:0]  sub,           // the search running (0..6 = C0..C6, 7 = termination, 8 = finished)
  output logic [24:0] cal_code,      // calibrated codes (same layout as zq_code)
  output logic [4:0]  cal_trim,      // calibrated termination trim
  output logic [6:0]  c0, c1, c2, c3, c4, c5, c6,
  output logic [4:0]  cterm
);
  localparam logic [6:0]  PU_MAX   = 7'd93;   // composite pull-up: 3 x 31
  // the driver's typical codes (cells/tx_driver.sp)
  localparam logic [24:0] CODE_RST = {5'd20, 5'd20, 5'd18, 5'd18, 5'd18};
  localparam logic [4:0]  TRIM_RST = 5'd8;

  logic        out_s;
  sync2 #(.W(1)) u_sync (.clk(clk), .rst(rst), .d(zq_out), .q(out_s));

  // ---- codes derived from the counts (equations above), clamped, registered ----
  logic [7:0]  s01, s34;
  logic [9:0]  x01, x34;
  logic [17:0] m01;
  logic [18:0] m34;
  logic [5:0]  mu0_e;                       // round(5/6 s01) for s01 <= 37
  logic [6:0]  p34_e;                       // round(2/3 s34)
  logic signed [8:0] mu1_e, mu2_e;
  logic [4:0]  mu0_c, mu1_c, mu2_c, md0_c, md1_c;
  logic [6:0]  s34_c;                       // C3 + C4 clamped: the trim search's composite pull-up
  logic        clamp;
  // three registered stages: the sums; the quotients; the differences and the clamps
  logic [5:0]  mu0_q;
  logic [6:0]  p34_q, c6_q;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin s01 <= '0; s34 <= '0; mu0_q <= '0; p34_q <= '0; c6_q <= '0; end
    else begin
      s01 <= 8'(c0) + 8'(c1);
      s34 <= 8'(c3) + 8'(c4);
      mu0_q <= mu0_e; p34_q <= p34_e; c6_q <= c6;
    end
  assign x01   = (10'(s01) << 2) + 10'(s01) + 10'd3;
  assign x34   = (10'(s34) << 1) + 10'd1;
  // x 171 = x (128 + 32 + 8 + 2 + 1), as shifts and adds
  assign m01   = (18'(x01) << 7) + (18'(x01) << 5) + (18'(x01) << 3) + (18'(x01) << 1) + 18'(x01);
  assign m34   = (19'(x34) << 7) + (19'(x34) << 5) + (19'(x34) << 3) + (19'(x34) << 1) + 19'(x34);
  assign mu0_e = (s01 >= 8'd38) ? 6'd32 : m01[15:10];
  assign p34_e = m34[15:9];
  assign mu1_e = $signed({2'b0, p34_q}) - $signed({3'b0, mu0_q});
  assign mu2_e = $signed({2'b0, c6_q}) - $signed({2'b0, p34_q});
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      mu0_c <= '0; mu1_c <= '0; mu2_c <= '0; md0_c <= '0; md1_c <= '0; s34_c <= '0; clamp <= 1'b0;
    end else begin
      mu0_c <= (mu0_q > 6'd31) ? 5'd31 : mu0_q[4:0];
      mu1_c <= (mu1_e < 0) ? 5'd0 : (mu1_e > 9'sd31) ? 5'd31 : mu1_e[4:0];
      mu2_c <= (mu2_e < 0) ? 5'd0 : (mu2_e > 9'sd31) ? 5'd31 : mu2_e[4:0];
      md0_c <= (c2 > 7'd31) ? 5'd31 : c2[4:0];
      md1_c <= (c5 > 7'd31) ? 5'd31 : c5[4:0];
      s34_c <= (s34 > 8'(PU_MAX)) ? PU_MAX : s34[6:0];
      clamp <= (mu0_q > 6'd31) || (mu1_e < 0) || (mu1_e > 9'sd31) || (mu2_e < 0) || (mu2_e > 9'sd31);
    end

  // ---- the search ----
  typedef enum logic [1:0] {S_IDLE, S_CMP, S_OUT} state_t;
  state_t      state;
  logic [6:0]  val;             // the code being searched
  logic [7:0]  tc;              // cycle within a comparison
  logic        first;           // the first comparison of this search
  logic [7:0]  ran;             // searches that ended (finished or saturated)
  logic        stop_sat;        // the calibration stops on a saturated search or an abort

  function automatic logic [14:0] split3(input logic [6:0] c);   // composite -> {mu2, mu1, mu0}
    logic [6:0] a, b;
    logic [4:0] d;
    a = (c > 7'd31) ? 7'd31 : c;                 // mu0 fills first, then mu1, then mu2
    b = (c - a > 7'd31) ? 7'd31 : c - a;
    d = 5'(c - a - b);
    return {d, b[4:0], a[4:0]};
  endfunction

  // what this search applies, wants and spans (registered into the replica's inputs)
  logic [6:0]  vmax;
  logic        down, want;
  logic [24:0] code_n;
  logic [4:0]  on_n;
  logic        ten_n;
  logic [4:0]  trim_n;
  logic [1:0]  rsel_n;
  always_comb begin
    vmax = PU_MAX; down = 1'b0; want = 1'b1; rsel_n = 2'd0;
    code_n = cal_code; on_n = 5'b00000; ten_n = 1'b0; trim_n = cal_trim;
    if (state == S_CMP) begin
      case (sub)
        4'd0, 4'd1, 4'd3, 4'd4, 4'd6: begin
          rsel_n = (sub < 4'd3) ? 2'd0 : (sub < 4'd6) ? 2'd1 : 2'd2;
          down   = (sub == 4'd1) || (sub == 4'd4);
          want   = ~down;
          code_n = {10'd0, split3(val)};
          on_n   = 5'b00111;
        end
        4'd2: begin                                   // md0 against mu0 at C_MU0, VDDQ/6
          vmax = 7'd31; want = 1'b0; rsel_n = 2'd0;
          code_n = {5'd0, val[4:0], 10'd0, mu0_c};
          on_n   = 5'b01001;
        end
        4'd5: begin                                   // md1 against mu0, mu1 at C_MU0, C_MU1, VDDQ/3
          vmax = 7'd31; want = 1'b0; rsel_n = 2'd1;
          code_n = {val[4:0], 5'd0, 5'd0, mu1_c, mu0_c};
          on_n   = 5'b10011;
        end
        4'd7: begin                                   // termination trim against r_zq, VDDQ/3
          vmax = 7'd31; want = 1'b0; rsel_n = 2'd1;
          code_n = {10'd0, split3(s34_c)};
          on_n   = 5'b00111;
          ten_n  = 1'b1; trim_n = val[4:0];
        end
        default: ;
      endcase
    end
  end
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      zq_code <= CODE_RST; zq_on <= '0; zq_term_en <= 1'b0; zq_term_trim <= TRIM_RST; zq_rsel <= '0;
    end else begin
      zq_code <= code_n; zq_on <= on_n; zq_term_en <= ten_n; zq_term_trim <= trim_n; zq_rsel <= rsel_n;
    end

  assign busy = (state != S_IDLE);

  // a comparison's end: its answer, and whether this search ends here
  logic cmp_end, hit, at_end, sat_now;
  assign cmp_end = (state == S_CMP) && (tc == settle + 8'd5);
  assign hit     = (out_s == want);
  assign at_end  = (val == (down ? 7'd0 : vmax));
  assign sat_now = cmp_end && ((hit && first) || (!hit && at_end));

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; sub <= 4'd8; val <= '0; tc <= '0; first <= 1'b0; ran <= '0; stop_sat <= 1'b0;
      zq_clk <= 1'b0; done <= 1'b0; range <= 1'b0; sat <= '0;
      c0 <= '0; c1 <= '0; c2 <= '0; c3 <= '0; c4 <= '0; c5 <= '0; c6 <= '0; cterm <= '0;
      cal_code <= CODE_RST; cal_trim <= TRIM_RST;
    end else begin
      case (state)
        S_IDLE: if (start) begin
          state <= S_CMP; sub <= 4'd0; val <= 7'd0; tc <= '0; first <= 1'b1; ran <= '0; stop_sat <= 1'b0;
          done <= 1'b0; range <= 1'b0; sat <= '0;
          c0 <= '0; c1 <= '0; c2 <= '0; c3 <= '0; c4 <= '0; c5 <= '0; c6 <= '0; cterm <= '0;
        end
        S_CMP: begin
          if (abort) begin
            state <= S_OUT; tc <= '0; zq_clk <= 1'b0; stop_sat <= 1'b1;
          end else begin
            tc <= tc + 8'd1;
            if (tc == settle)          zq_clk <= 1'b1;
            if (tc == settle + 8'd2)   zq_clk <= 1'b0;
            if (cmp_end) begin
              tc <= '0;
              first <= 1'b0;
              if (sat_now) begin
                // the crossing lies beyond this search's range: it ends at the code it reached, and so does the
                // calibration
                sat[sub[2:0]] <= 1'b1; ran[sub[2:0]] <= 1'b1; state <= S_OUT; stop_sat <= 1'b1;
                tc <= '0;
                if (sub == 4'd0) begin c1 <= val; ran[1] <= 1'b1; end
                if (sub == 4'd3) begin c4 <= val; ran[4] <= 1'b1; end
              end else if (hit) begin
                ran[sub[2:0]] <= 1'b1;
                if (sub == 4'd7) begin state <= S_OUT; tc <= '0; end
                else begin
                  sub   <= sub + 4'd1;
                  first <= 1'b1;
                  // the next search starts at its own end of the range
                  val   <= (sub == 4'd0 || sub == 4'd3) ? PU_MAX : 7'd0;
                end
              end else begin
                val <= down ? val - 7'd1 : val + 7'd1;
              end
            end
            // the counts follow the search as it goes
            case (sub)
              4'd0: c0 <= val;  4'd1: c1 <= val;  4'd2: c2 <= val;  4'd3: c3 <= val;
              4'd4: c4 <= val;  4'd5: c5 <= val;  4'd6: c6 <= val;  4'd7: cterm <= val[4:0];
              default: ;
            endcase
          end
        end
        S_OUT: if (tc != 8'd3) tc <= tc + 8'd1;
        else begin
          // four cycles after the last count, so that the derived codes' three stages follow it: each code whose
          // searches all ran, clamped; the others keep their values
          if (ran[0] && ran[1]) cal_code[4:0] <= mu0_c;
          if (ran[0] && ran[1] && ran[3] && ran[4]) cal_code[9:5] <= mu1_c;
          if (ran[3] && ran[4] && ran[6]) cal_code[14:10] <= mu2_c;
          if (ran[0] && ran[1] && ran[2]) cal_code[19:15] <= md0_c;
          if (ran[0] && ran[1] && ran[3] && ran[4] && ran[5]) cal_code[24:20] <= md1_c;
          if (ran[3] && ran[4] && ran[7]) cal_trim <= cterm;
          range <= stop_sat || clamp;
          state <= S_IDLE; sub <= 4'd8; done <= 1'b1;
        end
        default: state <= S_IDLE;
      endcase
    end
  logic unused;                               // the products' bits below and above the quotients
  assign unused = ^{m01[17:16], m01[9:0], m34[18:16], m34[8:0]};
endmodule

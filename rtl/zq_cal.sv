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
//   put the pad at VDDQ/3 against r_zq alone, so 50 ohm-equivalent at that pad voltage) and the replica rx_term
//   enabled, the trim counts up (more conductance) until the pad falls below VDDQ/3, i.e. until the
//   termination in parallel with r_zq is no more than r_zq / 2: the termination matches r_zq at VDDQ/3.
// Each comparison: the codes are applied for settle cycles, zq_clk is high for 2 cycles, and the comparator's
// out is read through a two-flop synchroniser 3 cycles after zq_clk falls.
// Bounds: each search moves one code a comparison over a bounded range. A search that reaches the end of its
// range without the comparator turning holds there (its flag in sat says so) and keeps comparing: the
// sequencer's time-out of this step ends it (abort), never a hang. On abort or at the end the codes derived
// from the counts so far are clamped to 0..31 and put out; range says a derived code was clamped or a count
// finished at the very first code of its search (the crossing lies beyond the range).

module zq_cal (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        abort,
  input  logic [7:0]  settle,        // cycles a code is applied before the comparator's clock (>= 1)
  input  logic        zq_out,        // comparator output (asynchronous to clk: synchronised here)
  output logic [24:0] zq_code,       // replica's codes: [4:0] cmu0, [9:5] cmu1, [14:10] cmu2, [19:15] cmd0, [24:20] cmd1
  output logic [4:0]  zq_on,         // replica's branch inputs: [0] mu0 [1] mu1 [2] mu2 [3] md0 [4] md1
  output logic        zq_term_en,
  output logic [3:0]  zq_term_trim,
  output logic [1:0]  zq_rsel,
  output logic        zq_clk,
  output logic        busy,
  output logic        done,          // level, until the next start
  output logic        range,         // with done: a code out of range (see above)
  output logic [7:0]  sat,           // per search C0..C6, TERM: it reached an end of its range
  output logic [3:0]  sub,           // the search running (0..6 = C0..C6, 7 = termination, 8 = finished)
  output logic [24:0] cal_code,      // calibrated codes (same layout as zq_code), from the last end or abort
  output logic [3:0]  cal_trim,      // calibrated termination trim
  output logic [6:0]  c0, c1, c2, c3, c4, c5, c6,
  output logic [3:0]  cterm
);
  localparam logic [6:0] PU_MAX = 7'd93;   // composite pull-up: 3 x 31

  logic        out_s;
  sync2 #(.W(1)) u_sync (.clk(clk), .rst(rst), .d(zq_out), .q(out_s));

  // ---- codes derived from the counts (equations above), clamped ----
  logic [7:0]  s01, s34;
  logic [9:0]  mu0_r, p34_r;
  logic signed [10:0] mu1_r, mu2_r;
  logic [4:0]  mu0_c, mu1_c, mu2_c, md0_c, md1_c;
  logic        clamp;
  always_comb begin
    s01   = 8'(c0) + 8'(c1);
    s34   = 8'(c3) + 8'(c4);
    mu0_r = (10'(s01) * 10'd5 + 10'd3) / 10'd6;          // round(5/6 (C0 + C1))
    p34_r = (10'(s34) * 10'd2 + 10'd1) / 10'd3;          // round(2/3 (C3 + C4)): mu0 + mu1
    mu1_r = $signed({1'b0, p34_r}) - $signed({1'b0, mu0_r});
    mu2_r = $signed({4'b0, c6}) - $signed({1'b0, p34_r});
    mu0_c = (mu0_r > 10'd31) ? 5'd31 : mu0_r[4:0];
    mu1_c = (mu1_r < 0) ? 5'd0 : (mu1_r > 11'sd31) ? 5'd31 : mu1_r[4:0];
    mu2_c = (mu2_r < 0) ? 5'd0 : (mu2_r > 11'sd31) ? 5'd31 : mu2_r[4:0];
    md0_c = (c2 > 7'd31) ? 5'd31 : c2[4:0];
    md1_c = (c5 > 7'd31) ? 5'd31 : c5[4:0];
    clamp = (mu0_r > 10'd31) || (mu1_r < 0) || (mu1_r > 11'sd31) || (mu2_r < 0) || (mu2_r > 11'sd31);
  end

  // ---- the search ----
  typedef enum logic [1:0] {S_IDLE, S_CMP} state_t;
  state_t      state;
  logic [6:0]  val;             // the code being searched
  logic [7:0]  tc;              // cycle within a comparison
  logic        first;           // the first comparison of this search

  function automatic logic [14:0] split3(input logic [6:0] c);   // composite -> {mu2, mu1, mu0}
    logic [6:0] a, b;
    logic [4:0] d;
    a = (c > 7'd31) ? 7'd31 : c;                 // mu0 fills first, then mu1, then mu2
    b = (c - a > 7'd31) ? 7'd31 : c - a;
    d = 5'(c - a - b);
    return {d, b[4:0], a[4:0]};
  endfunction

  // what this search applies, wants and spans
  logic [6:0] vmax;
  logic       down, want;
  always_comb begin
    vmax = PU_MAX; down = 1'b0; want = 1'b1; zq_rsel = 2'd0;
    zq_code = cal_code; zq_on = 5'b00000; zq_term_en = 1'b0; zq_term_trim = cal_trim;
    if (state == S_CMP) begin
      case (sub)
        4'd0, 4'd1, 4'd3, 4'd4, 4'd6: begin
          zq_rsel = (sub < 4'd3) ? 2'd0 : (sub < 4'd6) ? 2'd1 : 2'd2;
          down    = (sub == 4'd1) || (sub == 4'd4);
          want    = ~down;
          zq_code = {10'd0, split3(val)};
          zq_on   = 5'b00111;
        end
        4'd2: begin                                   // md0 against mu0 at C_MU0, VDDQ/6
          vmax = 7'd31; want = 1'b0; zq_rsel = 2'd0;
          zq_code = {5'd0, val[4:0], 10'd0, mu0_c};
          zq_on   = 5'b01001;
        end
        4'd5: begin                                   // md1 against mu0, mu1 at C_MU0, C_MU1, VDDQ/3
          vmax = 7'd31; want = 1'b0; zq_rsel = 2'd1;
          zq_code = {val[4:0], 5'd0, 5'd0, mu1_c, mu0_c};
          zq_on   = 5'b10011;
        end
        4'd7: begin                                   // termination trim against r_zq, VDDQ/3
          vmax = 7'd15; want = 1'b0; zq_rsel = 2'd1;
          zq_code = {10'd0, split3((s34 > 8'(PU_MAX)) ? PU_MAX : s34[6:0])};
          zq_on   = 5'b00111;
          zq_term_en = 1'b1; zq_term_trim = val[3:0];
        end
        default: ;
      endcase
    end
  end

  assign busy = (state != S_IDLE);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; sub <= 4'd8; val <= '0; tc <= '0; first <= 1'b0;
      zq_clk <= 1'b0; done <= 1'b0; range <= 1'b0; sat <= '0;
      c0 <= '0; c1 <= '0; c2 <= '0; c3 <= '0; c4 <= '0; c5 <= '0; c6 <= '0; cterm <= '0;
      cal_code <= {5'd20, 5'd20, 5'd18, 5'd18, 5'd18};   // the driver's typical codes (cells/tx_driver.sp) until calibrated
      cal_trim <= 4'd8;
    end else begin
      case (state)
        S_IDLE: if (start) begin
          state <= S_CMP; sub <= 4'd0; val <= 7'd0; tc <= '0; first <= 1'b1;
          done <= 1'b0; range <= 1'b0; sat <= '0;
          c0 <= '0; c1 <= '0; c2 <= '0; c3 <= '0; c4 <= '0; c5 <= '0; c6 <= '0; cterm <= '0;
        end
        S_CMP: begin
          if (abort) begin
            state <= S_IDLE; zq_clk <= 1'b0; done <= 1'b1; range <= 1'b1;
            cal_code <= {md1_c, md0_c, mu2_c, mu1_c, mu0_c}; cal_trim <= cterm[3:0];
          end else begin
            tc <= tc + 8'd1;
            if (tc == settle)          zq_clk <= 1'b1;
            if (tc == settle + 8'd2)   zq_clk <= 1'b0;
            if (tc == settle + 8'd5) begin
              tc <= '0;
              first <= 1'b0;
              if (out_s == want) begin
                // this search is finished at val
                if (first) sat[sub[2:0]] <= 1'b1;
                if (sub == 4'd7) begin
                  state <= S_IDLE; sub <= 4'd8; done <= 1'b1;
                  range <= clamp || (|sat) || first;
                  cal_code <= {md1_c, md0_c, mu2_c, mu1_c, mu0_c}; cal_trim <= val[3:0];
                end else begin
                  sub   <= sub + 4'd1;
                  first <= 1'b1;
                  // the next search starts at its own end of the range
                  val   <= (sub == 4'd0 || sub == 4'd3) ? PU_MAX : 7'd0;
                end
              end else if (val == (down ? 7'd0 : vmax)) begin
                sat[sub[2:0]] <= 1'b1;                     // at the end of the range: hold and compare again
              end else begin
                val <= down ? val - 7'd1 : val + 7'd1;
              end
            end
            // the counts follow the search as it goes (so an abort leaves the codes where the search stood)
            case (sub)
              4'd0: c0 <= val;  4'd1: c1 <= val;  4'd2: c2 <= val;  4'd3: c3 <= val;
              4'd4: c4 <= val;  4'd5: c5 <= val;  4'd6: c6 <= val;  4'd7: cterm <= val[3:0];
              default: ;
            endcase
          end
        end
        default: state <= S_IDLE;
      endcase
    end
endmodule

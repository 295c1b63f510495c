// Word-clock logic of one DQ: what it transmits (PRBS7, the alignment marker, or the mission word), the
// thermometer decode of the received decisions, the PRBS7 checkers and the reference, threshold adaptation,
// the delay sweep, word alignment and the counters.
// Errors of a word: the full checker's 32 bits and the 16 bubble flags are registered (stage 1: the decode and
// the checker's XORs from the deserialiser's flops take a cycle of their own; with the counts after them in one
// cycle the path missed the slow corner by 150 ps); the any-error flag (an OR of those 48, for the delay sweep) and
// the two counts (adder trees: 32 -> 6 bits, 16 -> 5 bits) are registered in stage 2; the counters add them in
// stage 3. Each counter saturates on its carry-out: errors and words
// 24 bits (16.7 million: 19 ms of words at 875 MHz, read and cleared by the controller), bubbles 16 bits.
//
// Thermometer decode of symbol m of a received word: t = raw[3m+2:3m] = (high, mid, low). The valid patterns are
// 000 (level 0), 001 (1), 011 (2), 111 (3); msb = mid, lsb = low ^ mid ^ high. Any other pattern is a bubble:
// it is decoded by the same gates but counted as an error (in err_cnt and the sweep's counts), never hidden.
//
// Checkers: a self-synchronising PRBS7 checker on all 32 bits (the delay sweep's and the counters' errors: it
// re-synchronises after a slip or a code change), and one on the 16 msbs (the mid slicers' decisions): the msbs
// of PRBS7 bit pairs are themselves PRBS7 (x^7 + x^6 + 1; 127 is odd, so taking every second bit of the sequence
// gives the sequence again), so the reference locks on the mid thresholds alone, before the low and high ones are
// right. After lock_words error-free msb words the reference's full state is loaded from the msb history (the
// linear map REF_MAP below) and runs free; it gives the level sent for every received symbol.

module dq_core #(
  parameter logic [5:0] DLY_RST = 6'd32
) (
  input  logic        clk,
  input  logic        rst,
  // transmit
  input  logic [1:0]  tx_src,        // 0 PRBS7, 1 marker, 2 mission word
  input  logic        inject,        // one PRBS bit error this word
  input  logic [31:0] tx_word_in,    // mission word
  output logic [31:0] tx_word,       // to the 16:8 serialiser
  // receive
  input  logic [47:0] raw,
  input  logic        raw_valid,
  // control
  input  logic        clr,           // clear the counters
  input  logic        thr_start, dly_start, align_start,
  input  logic [7:0]  lock_words,
  input  logic [7:0]  dly_settle, dly_count,
  input  logic [5:0]  dly_min_win,
  input  logic [7:0]  align_words,
  // this DQ's registers (docs/registers.md, per-DQ registers): write on reg_we at offset reg_addr; reg_rdata is
  // the register at the reg_addr of the previous cycle (registered here, so that the read leaves the DQ from a
  // flop; the top registers it again)
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic        urun, orun,    // the hand-over FIFOs' sticky flags (for DQ_STATUS)
  // the shared threshold-adaptation engine (thr_adapt): it owns the DAC registers while it runs (bus writes to
  // them are ignored then) and writes the served ones
  input  logic        thr_busy,
  input  logic        thr_we,        // this DQ is served and written this cycle
  input  logic [1:0]  thr_t,         // the threshold written
  input  logic [3:0]  thr_p,         // the phases written
  input  logic [27:0] thr_code,      // phase q's code at [7q+6:7q]
  input  logic        thr_done, thr_sat, thr_clip,
  // the slicers' offset trim (dq_offs_trim, one a DQ; all DQs start together)
  input  logic        trm_start,
  input  logic [7:0]  trm_settle,
  input  logic [5:0]  trm_win,
  output logic [71:0] trim_code,     // slicer i = 3p + t at [6i+5:6i] (rx_slicer tr0..tr5)
  output logic        ctle_cal,      // rx_ctle's cal: its inputs joined while the trim trains (a word after trm_cal)
  output logic        trm_done, trm_sat,
  output logic        locked,
  output logic [31:0] exp_bits,      // the bits that were sent for this word (the reference)
  // codes and status
  output logic [83:0] dac_code,      // slicer i = 3p + t at [7i+6:7i]
  output logic [5:0]  dly_code,
  output logic        dly_done, dly_nowin, align_done,
  output logic [31:0] rx_word,
  output logic        rx_word_valid,
  output logic        pt_strobe,
  output logic [5:0]  pt_code,
  output logic [7:0]  pt_err
);
  logic        dly_busy, dly_at_end, align_busy;
  logic [5:0]  win_start;
  logic [6:0]  win_len;
  logic [3:0]  align_off;
  logic [23:0] err_cnt, word_cnt;
  logic [15:0] bub_cnt;

  // ---- this DQ's registers ----
  logic [3:0]  dac_we;
  logic        dly_we, al_ovr_en;
  logic [3:0]  al_ovr;
  assign dac_we = {4{reg_we}} & (4'b0001 << reg_addr[1:0]) & {4{reg_addr[3:2] == 2'd0}};
  assign dly_we = reg_we && reg_addr == 4'h8;
  // the trim registers' writes are registered here (a cycle later than the bus write): the bus's path from the
  // top into the trim's registers then starts at these flops (docs/failures/flow-dac-code-cal-mux.md)
  logic        trm_we;
  logic [1:0]  trm_wp;
  logic [23:0] trm_wd;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin trm_we <= 1'b0; trm_wp <= '0; trm_wd <= '0; end
    else begin
      trm_we <= reg_we && reg_addr[3:2] == 2'd1;
      if (reg_we && reg_addr[3:2] == 2'd1) begin trm_wp <= reg_addr[1:0]; trm_wd <= reg_wdata[23:0]; end
    end
  always_ff @(posedge clk or posedge rst)
    if (rst) begin al_ovr_en <= 1'b0; al_ovr <= '0; end
    else if (reg_we && reg_addr == 4'h9) begin al_ovr_en <= reg_wdata[2]; al_ovr <= reg_wdata[19:16]; end
  logic [83:0] dac_reg;              // the DAC registers' codes (CAL_CODE while the trim trains)
  logic [20:0] dac_p;                // phase reg_addr[1:0]'s codes {high, mid, low}
  logic [17:0] trm_p;                // phase reg_addr[1:0]'s trim codes {high, mid, low}
  assign dac_p = dac_reg[21*reg_addr[1:0] +: 21];
  assign trm_p = trim_code[18*reg_addr[1:0] +: 18];
  logic [31:0] rd_mux;
  always_comb
    case (reg_addr)
      4'h0, 4'h1, 4'h2, 4'h3: rd_mux = {9'd0, dac_p[20:14], 1'b0, dac_p[13:7], 1'b0, dac_p[6:0]};
      4'h4, 4'h5, 4'h6, 4'h7: rd_mux = {10'd0, trm_p[17:12], 2'd0, trm_p[11:6], 2'd0, trm_p[5:0]};
      4'h8: rd_mux = {5'd0, dly_at_end, dly_nowin, dly_done, 1'b0, win_len, 2'd0, win_start, 2'd0, dly_code};
      4'h9: rd_mux = {12'd0, al_ovr, 13'd0, al_ovr_en, 2'd0};
      4'hA: rd_mux = {8'd0, err_cnt};
      4'hB: rd_mux = {16'd0, bub_cnt};
      4'hC: rd_mux = {8'd0, word_cnt};
      4'hD: rd_mux = {14'd0, trm_sat, trm_done, dly_at_end, thr_clip, orun, urun, align_off, 2'd0, align_done, dly_nowin, dly_done,
                      thr_sat, thr_done, locked};
      4'hE: rd_mux = {8'd0, pt_err, 10'd0, pt_code};   // the sweep's last finished code (held in it)
      default: rd_mux = '0;
    endcase
  always_ff @(posedge clk or posedge rst)
    if (rst) reg_rdata <= '0;
    else     reg_rdata <= rd_mux;

  // ---- transmit ----
  // While the offset trim's run-in and search run (trm_hold, from dq_offs_trim), the DQ sends HOLD_WORD, every
  // symbol level 1, so that the line is steady while rx_ctle's cal joins its gates: the join holds them together
  // only against what changes slowly (rtl/dq_offs_trim.sv).
  localparam logic [31:0] HOLD_WORD = 32'hAAAAAAAA;   // symbol m: bit 2m (msb) 0, bit 2m+1 (lsb) 1: level 1
  logic        trm_hold;
  logic        trm_cal;               // dq_offs_trim's cal (ctle_cal is its copy a word later: below)
  logic [31:0] prbs_word;
  prbs7_gen u_gen (.clk(clk), .rst(rst), .en(1'b1), .inject(inject), .word(prbs_word));
  // per bit: HOLD_WORD's ones are forced high and its zeros low while trm_hold is high
  always_comb begin
    case (tx_src)
      2'd1:    tx_word = 32'h24BE0D63;   // dq_word_align's MARKER
      2'd2:    tx_word = tx_word_in;
      default: tx_word = prbs_word;
    endcase
    tx_word = (tx_word & ~{32{trm_hold}}) | (HOLD_WORD & {32{trm_hold}});
  end

  // ---- thermometer decode ----
  logic [31:0] bits;
  logic [15:0] bub, msbs;
  for (genvar m = 0; m < 16; m++) begin : g_dec
    assign bits[2*m]   = raw[3*m+1];
    assign bits[2*m+1] = raw[3*m] ^ raw[3*m+1] ^ raw[3*m+2];
    assign msbs[m]     = raw[3*m+1];
    assign bub[m]      = (raw[3*m+1] & ~raw[3*m]) | (raw[3*m+2] & ~raw[3*m+1]);
  end

  // ---- checkers ----
  logic [31:0] err_full;
  logic [15:0] err_msb;
  logic [6:0]  hist_msb_n, unused_hist;   // the full checker's history is not needed outside it
  prbs7_selfsync #(.N(32)) u_chk  (.clk(clk), .rst(rst), .valid(raw_valid), .bits(bits), .err(err_full),
                                   .hist_next(unused_hist));
  prbs7_selfsync #(.N(16)) u_chkm (.clk(clk), .rst(rst), .valid(raw_valid), .bits(msbs), .err(err_msb),
                                   .hist_next(hist_msb_n));

  // ---- errors of a word: registered in three stages ----
  logic [31:0] e1_chk;
  logic [15:0] e1_bub;
  logic        e1_valid, e2_valid, e2_any;
  logic [5:0]  e2_nerr;
  logic [4:0]  e2_nbub;
  logic [5:0]  nerr_chk;
  logic [4:0]  nbub;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin e1_chk <= '0; e1_bub <= '0; e1_valid <= 1'b0; end
    else begin
      e1_valid <= raw_valid;
      if (raw_valid) begin e1_chk <= err_full; e1_bub <= bub; end
    end
  assign nerr_chk = 6'($countones(e1_chk));
  assign nbub     = 5'($countones(e1_bub));
  always_ff @(posedge clk or posedge rst)
    if (rst) begin e2_valid <= 1'b0; e2_any <= 1'b0; e2_nerr <= '0; e2_nbub <= '0; end
    else begin
      e2_valid <= e1_valid;
      e2_any   <= e1_valid && ((|e1_chk) || (|e1_bub));
      e2_nerr  <= e1_valid ? nerr_chk : 6'd0;
      e2_nbub  <= e1_valid ? nbub : 5'd0;
    end

  // ---- reference: lock on the msbs, then run free ----
  // REF_MAP: full-stream history bit j (the 7 bits before symbol k, [0] the newest) = parity(REF_MAP[j] & msb
  // history), msb history [0] the newest msb; computed from the sequence itself (verif/prbs_ref.py checks it).
  localparam logic [48:0] REF_MAP = {7'b1100100, 7'b0000100, 7'b0110010, 7'b0000010, 7'b0011001,
                                      7'b0000001, 7'b1101100};   // row j at [7j+6:7j]
  // exp_bits leaves the DQ from flops (it feeds the shared thr_adapt across the die): it is registered from the
  // bits of the state that ref_s takes at the edge (the running state's next, or the state loaded at the lock;
  // else it keeps its bits), so that from the reference's first lock on it holds the bits of ref_s, the
  // reference's state (before it, exp_bits is 0, and nothing reads it: thr_adapt takes a DQ's reference only once it
  // is locked). A combinational expansion of ref_s at the output missed the slow corner by 15 ps in the
  // stock flow (docs/failures/flow-paths-across-the-die.md); each expansion here starts from flops or the
  // history, and the lock's decision only selects among them.
  logic [6:0]  ref_s, ref_s_n, ref_load;
  logic [6:0]  ref_next, unused_next_a, unused_next_b;
  logic [31:0] exp_run, exp_load, exp_n, unused_ref_bits;
  logic [7:0]  lock_cnt;
  logic        lock_now, upd_run, upd_load;
  for (genvar j = 0; j < 7; j++) begin : g_ref
    assign ref_load[j] = ^(REF_MAP[7*j +: 7] & hist_msb_n);
  end
  prbs7_run #(.N(32)) u_ref  (.s(ref_s), .bits(unused_ref_bits), .s_next(ref_next));
  prbs7_run #(.N(32)) u_expr (.s(ref_next), .bits(exp_run), .s_next(unused_next_a));
  prbs7_run #(.N(32)) u_expl (.s(ref_load), .bits(exp_load), .s_next(unused_next_b));
  assign lock_now = !locked && err_msb == 16'd0 && hist_msb_n != 7'd0 && lock_cnt + 8'd1 >= lock_words;
  assign upd_run  = !thr_start && raw_valid && locked;
  assign upd_load = !thr_start && raw_valid && lock_now;
  assign ref_s_n  = upd_run ? ref_next : upd_load ? ref_load : ref_s;
  assign exp_n    = upd_run ? exp_run  : upd_load ? exp_load : exp_bits;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin ref_s <= 7'h7F; exp_bits <= '0; lock_cnt <= '0; locked <= 1'b0; end
    else begin
      ref_s    <= ref_s_n;
      exp_bits <= exp_n;
      if (thr_start) begin lock_cnt <= '0; locked <= 1'b0; end
      else if (raw_valid && !locked) begin
        if (err_msb != 16'd0 || hist_msb_n == 7'd0) lock_cnt <= '0;
        else if (lock_now) locked <= 1'b1;
        else lock_cnt <= lock_cnt + 8'd1;
      end
    end

  // ---- the DAC codes' registers (threshold adaptation: thr_adapt, shared by the DQs) ----
  // -81 / -1 / +81 mV: rx_refdac's codes nearest the CTLE's mid-levels at tt (2.49 mV a code there)
  localparam logic [6:0] RST_LO = 7'd31, RST_MID = 7'd63, RST_HI = 7'd96;
  // While the trim trains, every DAC sits at CAL_CODE (half a step above a zero reference): the registers are set
  // to it as the trim's cal rises, their codes saved, and given back as it falls (no bus or adaptation write lands
  // meanwhile). The registers drive the DAC ports straight from their flops: a choice between the registers and
  // CAL_CODE at the ports, on the trim's state, missed the top's slow corner by 277 ps after clock-tree synthesis
  // (flow/run.py; docs/failures/flow-dac-code-cal-mux.md).
  localparam logic [6:0] CAL_CODE = 7'd64;
  logic [6:0] c [12];
  logic [6:0] c_save [12];
  logic       cal_d;                 // trm_cal a cycle before
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      cal_d <= 1'b0;
      for (int n = 0; n < 12; n++) begin
        c[n] <= (n % 3 == 0) ? RST_LO : (n % 3 == 1) ? RST_MID : RST_HI;
        c_save[n] <= '0;
      end
    end else begin
      cal_d <= trm_cal;
      if (trm_cal && !cal_d)
        for (int n = 0; n < 12; n++) begin c_save[n] <= c[n]; c[n] <= CAL_CODE; end
      else if (!trm_cal && cal_d)
        for (int n = 0; n < 12; n++) c[n] <= c_save[n];
      else if (trm_cal) ;
      else if (thr_we) begin
        for (int q = 0; q < 4; q++)
          if (thr_p[q]) c[3*q + 32'(thr_t)] <= thr_code[7*q +: 7];
      end else if (!thr_busy)
        for (int n = 0; n < 12; n++)
          if (dac_we[n / 3]) c[n] <= reg_wdata[8 * (n % 3) +: 7];
    end
  always_comb
    for (int n = 0; n < 12; n++) dac_reg[7*n +: 7] = c[n];
  assign dac_code = dac_reg;

  // ---- the slicers' offset trim ----
  // ctle_cal leaves the DQ from a flop of its own, a word after the engine's cal (trm_cal), which also drives the
  // DAC registers' change to and from CAL_CODE: with the engine's flop driving those registers and the port, the
  // port's clock-to-output in the routed block was 560 ps against at most 448 for every other output, and the top
  // missed its slow corner by 47.5 ps on it (docs/failures/rx_slice-ctle-cal-tied-low.md). The word's lag falls in
  // the trim's run-in at its start and after its restore at its end.
  dq_offs_trim u_trm (.clk(clk), .rst(rst), .start(trm_start), .raw(raw), .raw_valid(raw_valid),
                      .settle(trm_settle), .win(trm_win), .wr_en(trm_we), .wr_p(trm_wp),
                      .wr_code(trm_wd), .trim(trim_code), .cal(trm_cal), .hold(trm_hold), .done(trm_done),
                      .sat(trm_sat));
  always_ff @(posedge clk or posedge rst)
    if (rst) ctle_cal <= 1'b0;
    else     ctle_cal <= trm_cal;

  // ---- delay sweep: the delay code's register ----
  dq_dly_sweep #(.RST_CODE(DLY_RST)) u_dly (.clk(clk), .rst(rst), .start(dly_start), .valid(e2_valid),
                      .err(e2_any), .settle_words(dly_settle), .count_words(dly_count), .min_win(dly_min_win),
                      .wr_en(dly_we), .wr_code(reg_wdata[5:0]), .code(dly_code), .busy(dly_busy), .done(dly_done),
                      .nowin(dly_nowin), .at_end(dly_at_end), .win_start(win_start), .win_len(win_len),
                      .pt_strobe(pt_strobe), .pt_code(pt_code), .pt_err(pt_err));

  // ---- word alignment ----
  dq_word_align u_al (.clk(clk), .rst(rst), .start(align_start), .valid(raw_valid), .bits(bits),
                      .align_words(align_words), .ovr_en(al_ovr_en), .ovr_off(al_ovr), .busy(align_busy),
                      .done(align_done), .off(align_off), .word(rx_word), .word_valid(rx_word_valid));

  // ---- counters (saturating on carry-out) ----
  logic        c_err, c_bub, c_word;
  logic [23:0] s_err, s_word;
  logic [15:0] s_bub;
  assign {c_err, s_err}   = 25'(err_cnt) + 25'(e2_nerr) + 25'(e2_nbub);
  assign {c_bub, s_bub}   = 17'(bub_cnt) + 17'(e2_nbub);
  assign {c_word, s_word} = 25'(word_cnt) + 25'(e2_valid);
  always_ff @(posedge clk or posedge rst)
    if (rst) begin err_cnt <= '0; bub_cnt <= '0; word_cnt <= '0; end
    else if (clr) begin err_cnt <= '0; bub_cnt <= '0; word_cnt <= '0; end
    else begin
      err_cnt  <= c_err  ? '1 : s_err;
      bub_cnt  <= c_bub  ? '1 : s_bub;
      word_cnt <= c_word ? '1 : s_word;
    end
  logic unused;
  assign unused = ^{dly_busy, align_busy, reg_wdata[31:23], reg_wdata[15], reg_wdata[7], unused_ref_bits,
                    unused_next_a, unused_next_b};
endmodule

// Word-clock logic of one DQ: what it transmits (PRBS7, the alignment marker, or the mission word), the
// thermometer decode of the received decisions, the PRBS7 checkers and the reference, threshold adaptation,
// the delay sweep, word alignment and the counters.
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
  input  logic [6:0]  thr_k,
  input  logic [11:0] track_words,
  input  logic [7:0]  dly_settle, dly_count,
  input  logic [5:0]  dly_min_win,
  input  logic [7:0]  align_words,
  input  logic        dac_ovr_en,
  input  logic [83:0] dac_ovr,
  input  logic        dly_ovr_en,
  input  logic [5:0]  dly_ovr,
  input  logic        align_ovr_en,
  input  logic [3:0]  align_ovr,
  // codes and status
  output logic [83:0] dac_code,      // slicer i = 3p + t at [7i+6:7i]
  output logic [5:0]  dly_code,
  output logic        locked,
  output logic        thr_busy, thr_done, thr_sat, thr_clip,
  output logic        dly_busy, dly_done, dly_nowin,
  output logic [5:0]  win_start,
  output logic [6:0]  win_len,
  output logic        align_busy, align_done,
  output logic [3:0]  align_off,
  output logic [31:0] err_cnt, bub_cnt, word_cnt,
  output logic [31:0] rx_word,
  output logic        rx_word_valid,
  output logic        pt_strobe,
  output logic [5:0]  pt_code,
  output logic [15:0] pt_err
);
  // ---- transmit ----
  logic [31:0] prbs_word;
  prbs7_gen u_gen (.clk(clk), .rst(rst), .en(1'b1), .inject(inject), .word(prbs_word));
  always_comb
    case (tx_src)
      2'd1:    tx_word = 32'h24BE0D63;   // dq_word_align's MARKER
      2'd2:    tx_word = tx_word_in;
      default: tx_word = prbs_word;
    endcase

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
  logic [6:0] nerr;      // errors of this word: checker bits plus bubbles
  logic [5:0] nbub;
  assign nbub = 6'($countones(bub));
  assign nerr = 7'($countones(err_full)) + 7'(nbub);

  // ---- reference: lock on the msbs, then run free ----
  // REF_MAP: full-stream history bit j (the 7 bits before symbol k, [0] the newest) = parity(REF_MAP[j] & msb
  // history), msb history [0] the newest msb; computed from the sequence itself (verif/prbs_ref.py checks it).
  localparam logic [48:0] REF_MAP = {7'b1100100, 7'b0000100, 7'b0110010, 7'b0000010, 7'b0011001,
                                      7'b0000001, 7'b1101100};   // row j at [7j+6:7j]
  logic [6:0]  ref_s, ref_load;
  logic [31:0] exp_bits;
  logic [6:0]  ref_next;
  logic [7:0]  lock_cnt;
  for (genvar j = 0; j < 7; j++) begin : g_ref
    assign ref_load[j] = ^(REF_MAP[7*j +: 7] & hist_msb_n);
  end
  prbs7_run #(.N(32)) u_ref (.s(ref_s), .bits(exp_bits), .s_next(ref_next));
  always_ff @(posedge clk or posedge rst)
    if (rst) begin ref_s <= 7'h7F; lock_cnt <= '0; locked <= 1'b0; end
    else if (thr_start) begin lock_cnt <= '0; locked <= 1'b0; end
    else if (raw_valid) begin
      if (locked) ref_s <= ref_next;
      else if (err_msb != 16'd0 || hist_msb_n == 7'd0) lock_cnt <= '0;
      else if (lock_cnt + 8'd1 >= lock_words) begin locked <= 1'b1; ref_s <= ref_load; end
      else lock_cnt <= lock_cnt + 8'd1;
    end

  // ---- threshold adaptation ----
  logic [83:0] thr_code;
  dq_thr_adapt u_thr (.clk(clk), .rst(rst), .start(thr_start), .locked(locked), .valid(raw_valid), .raw(raw),
                      .exp_bits(exp_bits), .k(thr_k), .track_words(track_words), .init_code(dac_ovr),
                      .code(thr_code), .busy(thr_busy), .done(thr_done), .sat(thr_sat),
                      .clip(thr_clip));
  // the override register's codes: what adaptation starts from, and what the DACs get while the override is
  // enabled (except during adaptation, which owns the DACs while it runs)
  assign dac_code = (dac_ovr_en && !thr_busy) ? dac_ovr : thr_code;

  // ---- delay sweep ----
  logic [5:0] sweep_code;
  dq_dly_sweep #(.RST_CODE(DLY_RST)) u_dly (.clk(clk), .rst(rst), .start(dly_start), .valid(raw_valid), .nerr(nerr),
                      .settle_words(dly_settle), .count_words(dly_count), .min_win(dly_min_win),
                      .code_before(dly_code), .code(sweep_code), .busy(dly_busy), .done(dly_done),
                      .nowin(dly_nowin), .win_start(win_start), .win_len(win_len),
                      .pt_strobe(pt_strobe), .pt_code(pt_code), .pt_err(pt_err));
  assign dly_code = (dly_ovr_en && !dly_busy) ? dly_ovr : sweep_code;

  // ---- word alignment ----
  dq_word_align u_al (.clk(clk), .rst(rst), .start(align_start), .valid(raw_valid), .bits(bits),
                      .align_words(align_words), .ovr_en(align_ovr_en), .ovr_off(align_ovr), .busy(align_busy),
                      .done(align_done), .off(align_off), .word(rx_word), .word_valid(rx_word_valid));

  // ---- counters (saturating) ----
  always_ff @(posedge clk or posedge rst)
    if (rst) begin err_cnt <= '0; bub_cnt <= '0; word_cnt <= '0; end
    else if (clr) begin err_cnt <= '0; bub_cnt <= '0; word_cnt <= '0; end
    else if (raw_valid) begin
      err_cnt  <= (err_cnt  > 32'hFFFF_FFFF - 32'(nerr)) ? 32'hFFFF_FFFF : err_cnt + 32'(nerr);
      bub_cnt  <= (bub_cnt  > 32'hFFFF_FFEF) ? 32'hFFFF_FFFF : bub_cnt + 32'(nbub);
      word_cnt <= (word_cnt == 32'hFFFF_FFFF) ? word_cnt : word_cnt + 32'd1;
    end
endmodule

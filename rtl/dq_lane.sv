// dq_lane: the whole logic of one DQ, the unit that the flow hardens once and places NDQ times (flow/): the
// word-clock logic (dq_core) with its two hand-over stages, the 16:8 serialiser on tx_ck1g75 (dq_tx_ser16to8) and
// the 8:16 deserialiser on rx_ck1g75 (dq_rx_des8to16), and the slicers' offset trim (dq_offs_trim, in dq_core). It adds no logic of its own: the FIFOs' sticky flags stay
// inside (dq_core reports them in DQ_STATUS), and every other port is dq_core's or a hand-over stage's.
// Clocks: clk (875 MHz word clock), tx_ck1g75 and rx_ck1g75 (1.75 GHz, this DQ's), asynchronous to each other.
// Resets: rst_w is the word domain's synchronised reset; rst_a the asynchronous one, which each 1.75 GHz stage
// releases through its own synchroniser.

module dq_lane (
  input  logic        clk,
  input  logic        rst_w,
  input  logic        rst_a,
  input  logic        tx_ck1g75,
  input  logic        rx_ck1g75,
  output logic [15:0] tx_d,          // to tx_ser2to1 d0..d15
  input  logic [23:0] rx_q,          // from rx_demux1to2 q0..q23
  input  logic [1:0]  tx_src,
  input  logic        inject,
  input  logic [31:0] tx_word_in,
  output logic [47:0] raw,
  output logic        raw_valid,
  input  logic        clr,
  input  logic        thr_start, dly_start, align_start,
  input  logic [7:0]  lock_words,
  input  logic [7:0]  dly_settle, dly_count,
  input  logic [5:0]  dly_min_win,
  input  logic [7:0]  align_words,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic        thr_busy,
  input  logic        thr_we,
  input  logic [1:0]  thr_t,
  input  logic [3:0]  thr_p,
  input  logic [27:0] thr_code,
  input  logic        thr_done, thr_sat, thr_clip,
  input  logic        trm_start,
  input  logic [7:0]  trm_settle,
  input  logic [5:0]  trm_win,
  output logic [71:0] trim_code,
  output logic        ctle_cal,
  output logic        trm_done, trm_sat,
  output logic        locked,
  output logic [31:0] exp_bits,
  output logic [83:0] dac_code,
  output logic [5:0]  dly_code,
  output logic        dly_done, dly_nowin, align_done,
  output logic [31:0] rx_word,
  output logic        rx_word_valid,
  output logic        urun, orun,
  output logic        pt_strobe,
  output logic [5:0]  pt_code,
  output logic [7:0]  pt_err
);
  logic [31:0] txw;
  dq_core u_core (
    .clk(clk), .rst(rst_w), .tx_src(tx_src), .inject(inject), .tx_word_in(tx_word_in), .tx_word(txw),
    .raw(raw), .raw_valid(raw_valid), .clr(clr), .thr_start(thr_start), .dly_start(dly_start),
    .align_start(align_start), .lock_words(lock_words), .dly_settle(dly_settle), .dly_count(dly_count),
    .dly_min_win(dly_min_win), .align_words(align_words), .reg_we(reg_we), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .urun(urun), .orun(orun), .thr_busy(thr_busy),
    .thr_we(thr_we), .thr_t(thr_t), .thr_p(thr_p), .thr_code(thr_code), .thr_done(thr_done),
    .thr_sat(thr_sat), .thr_clip(thr_clip), .trm_start(trm_start), .trm_settle(trm_settle),
    .trm_win(trm_win), .trim_code(trim_code), .ctle_cal(ctle_cal), .trm_done(trm_done), .trm_sat(trm_sat),
    .locked(locked), .exp_bits(exp_bits), .dac_code(dac_code),
    .dly_code(dly_code), .dly_done(dly_done), .dly_nowin(dly_nowin), .align_done(align_done),
    .rx_word(rx_word), .rx_word_valid(rx_word_valid), .pt_strobe(pt_strobe), .pt_code(pt_code),
    .pt_err(pt_err));
  dq_tx_ser16to8 u_tx (.clk(clk), .rst_w(rst_w), .word(txw), .ck1g75(tx_ck1g75), .rst_a(rst_a), .d(tx_d),
                       .underrun(urun));
  dq_rx_des8to16 u_rx (.ck1g75(rx_ck1g75), .rst_a(rst_a), .q(rx_q), .clk(clk), .rst_w(rst_w), .raw(raw),
                       .raw_valid(raw_valid), .overrun(orun));
endmodule

// ipam_logic: the logic of the DQ slice (NDQ DQs, one forwarded clock): register block, training sequencer, the
// three-point ZQ loop with the termination trim, one threshold-adaptation engine for all DQs (thr_adapt), and per
// DQ one dq_lane (rtl/dq_lane.sv: the 16:8 serialiser, the 8:16 deserialiser, PRBS7 generator and checkers, the
// slicers' offset trim, the DAC and delay registers, the delay sweep and word alignment), the unit that the flow
// hardens once (flow/).
// Clocks: clk is the 875 MHz word clock (the register bus, the sequencer, ZQ and all per-DQ training logic);
// tx_ck1g75[d] and rx_ck1g75[d] are the 1.75 GHz clocks that DQ d's tx_ser2to1 and rx_demux1to2 hand over (only
// the 16:8 and 8:16 stages run on them; each crossing is a 4-entry Gray-pointer FIFO). rst is asynchronous and
// active high; each domain releases it through its own synchroniser.
// Register map and status codes: docs/registers.md. Bit layouts of the outputs:
//   zq_code, drv_code [4:0] cmu0 (bit 0 = cmu0_0), [9:5] cmu1, [14:10] cmu2, [19:15] cmd0, [24:20] cmd1
//   zq_on [0] mu0 [1] mu1 [2] mu2 [3] md0 [4] md1 (1 = the branch conducts)
//   dac_code [84d + 7(3p + t) +: 7]: DQ d, phase p (ck0, ck90, ck180, ck270), threshold t (low, mid, high)
//   trim_code [72d + 6(3p + t) +: 6]: the same slicer's offset trim (rx_slicer tr0..tr5); ctle_cal[d] DQ d's
//   rx_ctle cal (high while the trim trains)
//   dly_code [6d +: 6]; tx_d [16d +: 16] = tx_ser2to1 d0..d15; rx_q [24d +: 24] = rx_demux1to2 q0..q23
//   train_status [3:0] state, [7:4] fail step, [11:8] fail code, [12] busy, [13] pass, [14] fail (registered: a
//   word clock behind the sequencer)
// Checked with: verilator --lint-only -Wall --top-module ipam_logic rtl/*.sv (clean; the signal named unused
// below collects register bits and engine flags that nothing reads), make synth (synth/run.py: yosys's check
// -assert on the mapped netlist, whose cell statistics hold no latch), iverilog -g2012 (verif/: the cocotb bench
// and the reset test). Timing constraints (synth/ipam_logic.sdc): clk and each DQ's tx_ck1g75 / rx_ck1g75 are
// asynchronous to each other; the only paths between them are the hand-over FIFOs' entries and Gray pointers, and
// sync2's first flops.

module ipam_logic #(
  parameter int NDQ = 8
) (
  input  logic              clk,
  input  logic              rst,
  // register bus (word clock): write when we; rdata is the register at the addr of two cycles before (a read in
  // two registered stages: a DQ's own read register or the top's, then the top's select)
  input  logic [7:0]        addr,
  input  logic [31:0]       wdata,
  input  logic              we,
  output logic [31:0]       rdata,
  // data path
  input  logic [NDQ-1:0]    tx_ck1g75,
  output logic [16*NDQ-1:0] tx_d,
  input  logic [NDQ-1:0]    rx_ck1g75,
  input  logic [24*NDQ-1:0] rx_q,
  input  logic [32*NDQ-1:0] tx_word,        // mission words, one a DQ a word clock
  output logic [32*NDQ-1:0] rx_word,        // recovered words
  output logic [NDQ-1:0]    rx_word_valid,
  // ZQ block
  output logic [24:0]       zq_code,
  output logic [4:0]        zq_on,
  output logic              zq_term_en,
  output logic [4:0]        zq_term_trim,
  output logic [1:0]        zq_rsel,
  output logic              zq_clk,
  input  logic              zq_out,
  // calibration codes in use
  output logic [24:0]       drv_code,
  output logic [4:0]        term_trim,
  output logic [84*NDQ-1:0] dac_code,
  output logic [72*NDQ-1:0] trim_code,
  output logic [NDQ-1:0]    ctle_cal,
  output logic [6*NDQ-1:0]  dly_code,
  output logic [15:0]       train_status
);
  logic rst_w;
  rst_sync u_rs (.clk(clk), .rst_in(rst), .rst_out(rst_w));

  // ---------------- registers ----------------
  logic        r_mis_prbs;
  logic [4:0]  r_step_en;
  logic [23:0] r_to_zq, r_to_thr, r_to_dly, r_to_mis, r_to_trm;
  logic [7:0]  r_trm_settle;
  logic [5:0]  r_trm_win;
  logic [7:0]  r_zq_settle, r_lock_words, r_dly_settle, r_dly_count, r_align_words;
  logic [6:0]  r_thr_k;
  logic [11:0] r_track;
  logic [5:0]  r_min_win;
  logic [24:0] r_ovr_drv;
  logic        r_ovr_drv_en, r_ovr_term_en;
  logic [4:0]  r_ovr_term;
  logic        p_start, p_clr, p_inject;

  always_ff @(posedge clk or posedge rst_w)
    if (rst_w) begin
      r_mis_prbs <= 1'b0; r_step_en <= 5'h1F;
      r_to_trm <= 24'd1024; r_trm_settle <= 8'd8; r_trm_win <= 6'd16;
      r_to_zq <= 24'd16384; r_to_thr <= 24'd32768; r_to_dly <= 24'd4096; r_to_mis <= 24'd256;
      r_zq_settle <= 8'd8; r_lock_words <= 8'd16; r_thr_k <= 7'd4; r_track <= 12'd512;
      r_dly_settle <= 8'd8; r_dly_count <= 8'd32; r_min_win <= 6'd4; r_align_words <= 8'd4;
      r_ovr_drv <= {5'd20, 5'd20, 5'd18, 5'd18, 5'd18}; r_ovr_drv_en <= 1'b0;
      r_ovr_term <= 5'd8; r_ovr_term_en <= 1'b0;
      p_start <= 1'b0; p_clr <= 1'b0; p_inject <= 1'b0;
    end else begin
      p_start <= 1'b0; p_clr <= 1'b0; p_inject <= 1'b0;
      if (we) begin
        case (addr)
          8'h00: begin p_start <= wdata[0]; p_clr <= wdata[1]; p_inject <= wdata[2]; r_mis_prbs <= wdata[3]; end
          8'h01: r_step_en <= wdata[4:0];
          8'h04: r_to_zq  <= wdata[23:0];
          8'h05: r_to_thr <= wdata[23:0];
          8'h06: r_to_dly <= wdata[23:0];
          8'h07: r_to_mis <= wdata[23:0];
          8'h08: r_zq_settle <= (wdata[7:0] < 8'd6) ? 8'd6 : wdata[7:0];
          8'h09: begin
            r_lock_words <= (wdata[7:0] == 8'd0) ? 8'd1 : wdata[7:0];
            r_thr_k      <= (wdata[14:8] == 7'd0) ? 7'd1 : wdata[14:8];
            r_track      <= (wdata[27:16] < 12'd128) ? 12'd128 : wdata[27:16];
          end
          8'h0A: begin
            r_dly_settle <= wdata[7:0];
            r_dly_count  <= (wdata[15:8] == 8'd0) ? 8'd1 : wdata[15:8];
            r_min_win    <= (wdata[21:16] == 6'd0) ? 6'd1 : wdata[21:16];
          end
          8'h0B: r_align_words <= (wdata[7:0] == 8'd0) ? 8'd1 : wdata[7:0];
          8'h0C: begin
            r_trm_settle <= (wdata[7:0] == 8'd0) ? 8'd1 : wdata[7:0];
            r_trm_win    <= (wdata[13:8] == 6'd0) ? 6'd1 : wdata[13:8];
          end
          8'h0D: r_to_trm <= wdata[23:0];
          8'h14: begin r_ovr_drv <= wdata[24:0]; r_ovr_drv_en <= wdata[31]; end
          8'h15: begin r_ovr_term <= wdata[4:0]; r_ovr_term_en <= wdata[31]; end
          default: ;
        endcase
      end
    end

  // ---------------- ZQ ----------------
  logic        zq_start, zq_abort, zq_busy, zq_done, zq_range;
  logic [7:0]  zq_sat;
  logic [3:0]  zq_sub;
  logic [4:0]  zq_cterm, cal_trim;
  logic [24:0] cal_code;
  logic [6:0]  zc0, zc1, zc2, zc3, zc4, zc5, zc6;
  zq_cal u_zq (.clk(clk), .rst(rst_w), .start(zq_start), .abort(zq_abort), .settle(r_zq_settle),
               .zq_out(zq_out), .zq_code(zq_code), .zq_on(zq_on), .zq_term_en(zq_term_en),
               .zq_term_trim(zq_term_trim), .zq_rsel(zq_rsel), .zq_clk(zq_clk), .busy(zq_busy), .done(zq_done),
               .range(zq_range), .sat(zq_sat), .sub(zq_sub), .cal_code(cal_code), .cal_trim(cal_trim),
               .c0(zc0), .c1(zc1), .c2(zc2), .c3(zc3), .c4(zc4), .c5(zc5), .c6(zc6), .cterm(zq_cterm));
  assign drv_code  = r_ovr_drv_en  ? r_ovr_drv  : cal_code;
  assign term_trim = r_ovr_term_en ? r_ovr_term : cal_trim;

  // ---------------- DQs ----------------
  logic thr_start, dly_start, align_start, trm_start;
  logic [NDQ-1:0] trm_done, trm_sat;
  logic [1:0] tx_src;
  logic [3:0] st, fail_step, fail_code;
  logic       dly_pre;
  logic [NDQ-1:0] thr_done, thr_sat, thr_clip, dly_done, dly_nowin, al_done, locked, rvalid, thr_wdq;
  logic [48*NDQ-1:0] raw_all;
  logic [32*NDQ-1:0] exp_all;
  logic        thr_busy, thr_all_done;
  logic [1:0]  thr_t;
  logic [3:0]  thr_p;
  logic [27:0] thr_code;
  logic [NDQ-1:0] urun, orun, pt_strobe;
  logic [5:0]  pt_code [NDQ];
  logic [7:0]  pt_err  [NDQ];
  logic [31:0] dq_rdata [NDQ];

  always_comb
    case (st)
      4'd4:    tx_src = 2'd1;                          // word alignment: the marker
      4'd5:    tx_src = r_mis_prbs ? 2'd0 : 2'd2;      // mission mode: the mission words (or PRBS7)
      default: tx_src = 2'd0;                          // training and idle: PRBS7
    endcase

  thr_adapt #(.NDQ(NDQ)) u_thr (.clk(clk), .rst(rst_w), .start(thr_start), .locked(locked), .valid(rvalid),
                               .raw(raw_all), .exp_bits(exp_all), .codes(dac_code), .k(r_thr_k),
                               .track_words(r_track), .busy(thr_busy), .wr_dq(thr_wdq), .wr_t(thr_t), .wr_p(thr_p),
                               .wr_code(thr_code), .all_done(thr_all_done), .done(thr_done), .sat(thr_sat),
                               .clip(thr_clip));

  // one dq_lane a DQ (the flow hardens it once and places it NDQ times)
  for (genvar d = 0; d < NDQ; d++) begin : g_dq
    logic [47:0] raw;
    logic        raw_valid;
    assign raw_all[48*d +: 48] = raw;
    assign rvalid[d] = raw_valid;
    dq_lane u_dq (
      .clk(clk), .rst_w(rst_w), .rst_a(rst), .tx_ck1g75(tx_ck1g75[d]), .rx_ck1g75(rx_ck1g75[d]),
      .tx_d(tx_d[16*d +: 16]), .rx_q(rx_q[24*d +: 24]), .tx_src(tx_src), .inject(p_inject),
      .tx_word_in(tx_word[32*d +: 32]), .raw(raw), .raw_valid(raw_valid), .clr(p_clr), .thr_start(thr_start),
      .dly_start(dly_start), .align_start(align_start), .lock_words(r_lock_words),
      .dly_settle(r_dly_settle), .dly_count(r_dly_count), .dly_min_win(dly_pre ? 6'd1 : r_min_win),
      .align_words(r_align_words), .reg_we(we && addr[7:4] == 4'(d + 4)), .reg_addr(addr[3:0]),
      .reg_wdata(wdata), .reg_rdata(dq_rdata[d]), .thr_busy(thr_busy), .thr_we(thr_wdq[d]), .thr_t(thr_t),
      .thr_p(thr_p), .thr_code(thr_code), .thr_done(thr_done[d]), .thr_sat(thr_sat[d]), .thr_clip(thr_clip[d]),
      .trm_start(trm_start), .trm_settle(r_trm_settle), .trm_win(r_trm_win),
      .trim_code(trim_code[72*d +: 72]), .ctle_cal(ctle_cal[d]), .trm_done(trm_done[d]), .trm_sat(trm_sat[d]),
      .locked(locked[d]), .exp_bits(exp_all[32*d +: 32]), .dac_code(dac_code[84*d +: 84]),
      .dly_code(dly_code[6*d +: 6]), .dly_done(dly_done[d]), .dly_nowin(dly_nowin[d]), .align_done(al_done[d]),
      .rx_word(rx_word[32*d +: 32]), .rx_word_valid(rx_word_valid[d]), .urun(urun[d]), .orun(orun[d]),
      .pt_strobe(pt_strobe[d]), .pt_code(pt_code[d]), .pt_err(pt_err[d]));
  end

  // ---------------- sequencer ----------------
  ipam_seq u_seq (.clk(clk), .rst(rst_w), .start(p_start), .step_en(r_step_en), .to_zq(r_to_zq),
                  .to_thr(r_to_thr), .to_dly(r_to_dly), .to_mis(r_to_mis), .to_trm(r_to_trm), .zq_done(zq_done),
                  .zq_range(zq_range), .trm_done(&trm_done), .trm_sat(|trm_sat),
                  .thr_done(thr_all_done), .thr_sat(|thr_sat), .dly_done(&dly_done), .dly_nowin(|dly_nowin),
                  .mis_done(&al_done), .zq_start(zq_start), .zq_abort(zq_abort), .trm_start(trm_start),
                  .thr_start(thr_start),
                  .dly_start(dly_start), .align_start(align_start), .state(st), .dly_pre(dly_pre),
                  .fail_step(fail_step),
                  .fail_code(fail_code));

  // DQs that failed the step (or had not finished at its time-out); the first eight
  localparam int NFD = (NDQ < 8) ? NDQ : 8;
  logic [7:0] fail_dq;
  always_comb begin
    fail_dq = '0;
    for (int d = 0; d < NFD; d++)
      case (fail_step)
        4'd2: fail_dq[d] = (fail_code == 4'd1) ? ~thr_done[d] : thr_sat[d];
        4'd3: fail_dq[d] = (fail_code == 4'd1) ? ~dly_done[d] : dly_nowin[d];
        4'd4: fail_dq[d] = ~al_done[d];
        4'd7: fail_dq[d] = (fail_code == 4'd1) ? ~trm_done[d] : trm_sat[d];
        default: ;
      endcase
  end

  logic busy, pass, fail;
  assign busy = (st >= 4'd1 && st <= 4'd4) || st == 4'd7;
  assign pass = (st == 4'd5);
  assign fail = (st == 4'd6);
  // train_status leaves the logic from flops of its own, a word clock behind the sequencer: decoded from the
  // sequencer's state at the port, busy (states 1 to 4 and 7) missed the top's slow corner by 45 ps after clock-tree
  // synthesis (docs/failures/flow-dac-code-cal-mux.md)
  always_ff @(posedge clk or posedge rst_w)
    if (rst_w) train_status <= '0;
    else       train_status <= {1'b0, fail, pass, busy, fail_code, fail_step, st};

  // ---------------- read side ----------------
  // Two registered stages: at the first edge each DQ registers its register at offset addr[3:0] (dq_core), and
  // the top registers its own register at addr (rd_loc) and which DQ addr selects (dsel_r); at the second, rdata
  // takes the selected DQ's read register or rd_loc. The DQs' read registers sit in the hardened DQs spread over
  // the die (flow/): a single cycle from addr through a DQ's read mux and back across the die missed the slow
  // corner by 340 ps after placement (docs/failures/flow-paths-across-the-die.md).
  // per-DQ registers: offset addr[3:0] of DQ dsel = addr[7:4] - 4
  localparam int DW = (NDQ > 1) ? $clog2(NDQ) : 1;
  logic [3:0]    dsel4;
  logic [DW-1:0] dsel;
  logic          dsel_ok;
  assign dsel4   = addr[7:4] - 4'd4;
  assign dsel    = dsel4[DW-1:0];
  assign dsel_ok = (addr >= 8'h40) && (32'(dsel4) < NDQ);

  logic [31:0]   rd_loc;
  logic [DW-1:0] dsel_r;
  logic          dsel_ok_r;
  always_ff @(posedge clk or posedge rst_w)
    if (rst_w) begin rd_loc <= '0; dsel_r <= '0; dsel_ok_r <= 1'b0; rdata <= '0; end
    else begin
      rd_loc <= '0;
      case (addr)
        8'h01: rd_loc <= {27'd0, r_step_en};
        8'h00: rd_loc <= {28'd0, r_mis_prbs, 3'd0};
        8'h02: rd_loc <= {2'd0, |orun, |urun, zq_sub, fail_dq, zq_range, fail, pass, busy, fail_code, fail_step, st};
        8'h03: rd_loc <= {24'd0, zq_sat};
        8'h04: rd_loc <= {8'd0, r_to_zq};
        8'h05: rd_loc <= {8'd0, r_to_thr};
        8'h06: rd_loc <= {8'd0, r_to_dly};
        8'h07: rd_loc <= {8'd0, r_to_mis};
        8'h08: rd_loc <= {24'd0, r_zq_settle};
        8'h09: rd_loc <= {4'd0, r_track, 1'b0, r_thr_k, r_lock_words};
        8'h0A: rd_loc <= {10'd0, r_min_win, r_dly_count, r_dly_settle};
        8'h0B: rd_loc <= {24'd0, r_align_words};
        8'h0C: rd_loc <= {18'd0, r_trm_win, r_trm_settle};
        8'h0D: rd_loc <= {8'd0, r_to_trm};
        8'h10: rd_loc <= {7'd0, drv_code};
        8'h11: rd_loc <= {27'd0, term_trim};
        8'h12: rd_loc <= {1'b0, zc3, 1'b0, zc2, 1'b0, zc1, 1'b0, zc0};
        8'h13: rd_loc <= {3'd0, zq_cterm, 1'b0, zc6, 1'b0, zc5, 1'b0, zc4};
        8'h14: rd_loc <= {r_ovr_drv_en, 6'd0, r_ovr_drv};
        8'h15: rd_loc <= {r_ovr_term_en, 26'd0, r_ovr_term};
        default: ;
      endcase
      dsel_r    <= dsel;
      dsel_ok_r <= dsel_ok;
      rdata     <= dsel_ok_r ? dq_rdata[dsel_r] : rd_loc;
    end

  // bits that no register holds, engine flags that the status does not need, and the delay sweep's per-code
  // points (each DQ's as it finishes a code: the bench's trace reads them, verif/tb_logic.sv) (lint: named unused)
  logic unused;
  assign unused = ^{wdata[30:28], zq_busy, dsel4, pt_strobe, pt_code[0], pt_err[0]};
endmodule

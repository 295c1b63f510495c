// Wrapper of ipam_logic for the cocotb bench (verif/test_logic.py): the clocks of the three domains, and the
// word-rate hand-over of the data path so that the Python side touches it once a word clock.
// Clocks (1 ps resolution; only their ratios and phases matter here): the word clock clk, period 1144 ps,
// rises at 0 (mod 1144); each DQ's tx_ck1g75 (period 572 ps) rises 100 ps and 672 ps after it, rx_ck1g75 falls
// at 14 and 586 ps. All DQs share the two half-word clocks here.
// TX: tx_ser2to1 takes d0..d15 on its own clock after the logic changed them on the falling edge of ck1g75;
// here they are sampled on the rising edge of tx_ck1g75: the half-word sampled while clk is high goes to
// tx_sym[32d +: 16], the next one to [32d + 16 +: 16], complete before the next rising edge of clk. Chunks are
// consecutive pieces of the symbol stream; where the logic's words start in them does not matter here.
// RX: rx_buf [48d +: 48] (written by the bench at the rising edge of clk) holds 16 rows of slicer decisions
// (row m at [3m+2:3m], thresholds low, mid, high); rx_q gets rows 0..7 and then 8..15, each changed on a falling
// edge of rx_ck1g75 (as rx_demux1to2's q change after a rising edge and are stable at the next).
`timescale 1ps/1ps
module tb_logic #(parameter int NDQ = 8) (
  input  logic              rst,
  input  logic [7:0]        addr,
  input  logic [31:0]       wdata,
  input  logic              we,
  output logic [31:0]       rdata,
  input  logic [48*NDQ-1:0] rx_buf,
  output logic [32*NDQ-1:0] tx_sym,
  input  logic [32*NDQ-1:0] tx_word,
  output logic [32*NDQ-1:0] rx_word,
  output logic [NDQ-1:0]    rx_word_valid,
  output logic [24:0]       zq_code,
  output logic [4:0]        zq_on,
  output logic              zq_term_en,
  output logic [4:0]        zq_term_trim,
  output logic [1:0]        zq_rsel,
  output logic              zq_clk,
  input  logic              zq_out,
  output logic [24:0]       drv_code,
  output logic [4:0]        term_trim,
  output logic [84*NDQ-1:0] dac_code,
  output logic [72*NDQ-1:0] trim_code,
  output logic [NDQ-1:0]    ctle_cal,
  output logic [6*NDQ-1:0]  dly_code,
  output logic [15:0]       train_status,
  output logic              clk,
  // the delay sweep's per-code error counts of every DQ, for the bench's checks and trace
  output logic [NDQ-1:0]    dbg_pt_strobe,
  output logic [6*NDQ-1:0]  dbg_pt_code,
  output logic [8*NDQ-1:0]  dbg_pt_err
);
  logic txck = 1'b0, rxck = 1'b1;
  initial clk = 1'b0;
  always begin #572 clk = 1'b1; #572 clk = 1'b0; end           // rises at 572 + k 1144 (call that 0)
  initial begin #(572 + 100 - 286); forever begin #286 txck = ~txck; end end
  initial begin #(572 + 14 - 286); forever begin #286 rxck = ~rxck; end end

  logic [16*NDQ-1:0] tx_d;
  logic [24*NDQ-1:0] rx_q;
  ipam_logic #(.NDQ(NDQ)) u_dut (
    .clk(clk), .rst(rst), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .tx_ck1g75({NDQ{txck}}), .tx_d(tx_d), .rx_ck1g75({NDQ{rxck}}), .rx_q(rx_q),
    .tx_word(tx_word), .rx_word(rx_word), .rx_word_valid(rx_word_valid),
    .zq_code(zq_code), .zq_on(zq_on), .zq_term_en(zq_term_en), .zq_term_trim(zq_term_trim), .zq_rsel(zq_rsel),
    .zq_clk(zq_clk), .zq_out(zq_out), .drv_code(drv_code), .term_trim(term_trim), .dac_code(dac_code),
    .trim_code(trim_code), .ctle_cal(ctle_cal), .dly_code(dly_code), .train_status(train_status));

  for (genvar d = 0; d < NDQ; d++) begin : g_dbg
    assign dbg_pt_strobe[d]          = u_dut.pt_strobe[d];
    assign dbg_pt_code[6*d +: 6]     = u_dut.pt_code[d];
    assign dbg_pt_err[8*d +: 8]      = u_dut.pt_err[d];
  end

  logic [32*NDQ-1:0] tx_acc;
  initial begin tx_acc = '0; tx_sym = '0; end
  always @(posedge txck)
    for (int d = 0; d < NDQ; d++)
      if (clk) tx_acc[32*d +: 16] <= tx_d[16*d +: 16];
      else     tx_sym[32*d +: 32] <= {tx_d[16*d +: 16], tx_acc[32*d +: 16]};

  logic [48*NDQ-1:0] rx_hold;
  initial begin rx_hold = '0; rx_q = '0; end
  always @(negedge rxck)
    for (int d = 0; d < NDQ; d++)
      if (clk) begin rx_hold[48*d +: 48] <= rx_buf[48*d +: 48]; rx_q[24*d +: 24] <= rx_buf[48*d +: 24]; end
      else     rx_q[24*d +: 24] <= rx_hold[48*d + 24 +: 24];
endmodule

// Reset test of ipam_logic (Icarus, plain SystemVerilog): every input is driven to a known value, the clocks run,
// rst is held high from t = 0 for 8 word-clock cycles and then released. Every output bit is checked for x or z
// twice: 4 word-clock cycles into the reset (the asynchronous reset must have set every output by then) and 16
// cycles after its release. It prints "reset_unknown_outputs = N" (the output bits unknown at either check, each
// counted once) and "reset_test = pass" or "= fail" (fail on any unknown bit).
`timescale 1ps/1ps
module reset_tb;
  localparam int NDQ = 8;
  logic clk = 1'b0, txck = 1'b0, rxck = 1'b1, rst = 1'b1;
  always #572 clk = ~clk;
  initial begin #100; forever #286 txck = ~txck; end
  initial begin #14;  forever #286 rxck = ~rxck; end

  logic [31:0]       rdata;
  logic [16*NDQ-1:0] tx_d;
  logic [32*NDQ-1:0] rx_word;
  logic [NDQ-1:0]    rx_word_valid;
  logic [24:0]       zq_code, drv_code;
  logic [4:0]        zq_on;
  logic              zq_term_en, zq_clk;
  logic [4:0]        zq_term_trim, term_trim;
  logic [1:0]        zq_rsel;
  logic [84*NDQ-1:0] dac_code;
  logic [72*NDQ-1:0] trim_code;
  logic [NDQ-1:0]    ctle_cal;
  logic [6*NDQ-1:0]  dly_code;
  logic [15:0]       train_status;

  ipam_logic #(.NDQ(NDQ)) u_dut (
    .clk(clk), .rst(rst), .addr(8'h02), .wdata(32'd0), .we(1'b0), .rdata(rdata),
    .tx_ck1g75({NDQ{txck}}), .tx_d(tx_d), .rx_ck1g75({NDQ{rxck}}), .rx_q({24*NDQ{1'b0}}),
    .tx_word({NDQ{32'h5A5A_A5A5}}), .rx_word(rx_word), .rx_word_valid(rx_word_valid),
    .zq_code(zq_code), .zq_on(zq_on), .zq_term_en(zq_term_en), .zq_term_trim(zq_term_trim), .zq_rsel(zq_rsel),
    .zq_clk(zq_clk), .zq_out(1'b0), .drv_code(drv_code), .term_trim(term_trim), .dac_code(dac_code),
    .trim_code(trim_code), .ctle_cal(ctle_cal), .dly_code(dly_code), .train_status(train_status));

  logic [32+16*NDQ+32*NDQ+NDQ+25+5+1+5+2+1+25+5+84*NDQ+72*NDQ+NDQ+6*NDQ+16-1:0] outs, seen;
  assign outs = {rdata, tx_d, rx_word, rx_word_valid, zq_code, zq_on, zq_term_en, zq_term_trim, zq_rsel, zq_clk,
                 drv_code, term_trim, dac_code, trim_code, ctle_cal, dly_code, train_status};

  task automatic check(input string when);
    int n;
    n = 0;
    for (int i = 0; i < $bits(outs); i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin n++; seen[i] = 1'b1; end
    $display("unknown output bits %s: %0d of %0d", when, n, $bits(outs));
  endtask

  initial begin
    int total;
    seen = '0;
    repeat (4) @(posedge clk);
    #1 check("during reset");
    repeat (4) @(posedge clk);
    rst = 1'b0;
    repeat (16) @(posedge clk);
    #1 check("after release");
    total = 0;
    for (int i = 0; i < $bits(seen); i++) if (seen[i]) total++;
    $display("reset_unknown_outputs = %0d", total);
    $display("reset_test = %s", (total == 0) ? "pass" : "fail");
    $finish;
  end
endmodule

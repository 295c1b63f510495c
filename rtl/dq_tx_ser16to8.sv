// 16:8 serialiser of one DQ: the 32-bit word of the word clock (16 PAM4 symbols; symbol k is bits 2k msb, 2k+1
// lsb) goes to tx_ser2to1's d0..d15 as two half-words a word, symbols 0..7 (word bits 0..15) first, then symbols
// 8..15 (bits 16..31); d(2m) is the msb of half-word symbol m, so d = word[15:0] then word[31:16].
// Timing (docs/interfaces.md): tx_ser2to1 divides its ck0 by two into ck1g75 and hands it over; the logic changes
// d0..d15 right after each falling edge of ck1g75, so the 1.75 GHz side here runs on the falling edge.
// The crossing from the word clock is a 4-entry FIFO with Gray pointers: the word side writes one word a cycle
// while there is room; the 1.75 GHz side reads one word every second cycle while there is one, and sends level
// 0 (d = 0) when there is none (a sticky under-run flag says so). The 1.75 GHz side holds only the read pointer,
// the two-flop synchroniser of the write pointer, a half toggle, one word register and the output register.

module dq_tx_ser16to8 (
  input  logic        clk,        // word clock
  input  logic        rst_w,      // word-domain reset (synchronised)
  input  logic [31:0] word,       // written every word cycle
  input  logic        ck1g75,     // tx_ser2to1's half-word clock
  input  logic        rst_a,      // asynchronous reset, released in the ck1g75 domain here
  output logic [15:0] d,          // to tx_ser2to1 d0..d15 (d[0] = d0)
  output logic        underrun    // sticky, in the word domain
);
  // ---- word side ----
  logic [31:0] mem [4];
  logic [2:0]  wbin, wgray, rgray_w;
  logic        full;
  assign wgray = wbin ^ (wbin >> 1);
  assign full  = (wgray == {~rgray_w[2:1], rgray_w[0]});
  always_ff @(posedge clk or posedge rst_w)
    if (rst_w) wbin <= '0;
    else if (!full) wbin <= wbin + 3'd1;
  always_ff @(posedge clk)
    if (!full) mem[wbin[1:0]] <= word;

  // ---- 1.75 GHz side (falling edge of ck1g75) ----
  logic        rst_t, rst_t1;
  always_ff @(negedge ck1g75 or posedge rst_a)
    if (rst_a) begin rst_t1 <= 1'b1; rst_t <= 1'b1; end
    else       begin rst_t1 <= 1'b0; rst_t <= rst_t1; end

  logic [2:0]  rbin, rgray, wgray_t1, wgray_t;
  logic        half, empty, started, urun_t;
  logic [15:0] upper;
  assign rgray = rbin ^ (rbin >> 1);
  assign empty = (wgray_t == rgray);
  always_ff @(negedge ck1g75 or posedge rst_t)
    if (rst_t) begin
      wgray_t1 <= '0; wgray_t <= '0; rbin <= '0; half <= 1'b0; d <= '0; upper <= '0;
      started <= 1'b0; urun_t <= 1'b0;
    end else begin
      wgray_t1 <= wgray; wgray_t <= wgray_t1;
      if (!half) begin
        if (!empty) begin
          d       <= mem[rbin[1:0]][15:0];
          upper   <= mem[rbin[1:0]][31:16];
          rbin    <= rbin + 3'd1;
          started <= 1'b1;
        end else begin
          d      <= '0;
          upper  <= '0;
          urun_t <= urun_t | started;
        end
      end else begin
        d <= upper;
      end
      half <= ~half;
    end

  // ---- back to the word side ----
  sync2 #(.W(3)) u_rg (.clk(clk), .rst(rst_w), .d(rgray), .q(rgray_w));
  sync2 #(.W(1)) u_ur (.clk(clk), .rst(rst_w), .d(urun_t), .q(underrun));
endmodule

// Clock-domain helpers of the slice's logic: a two-flop synchroniser, a reset synchroniser (asynchronous assert,
// synchronous release) and the binary-to-Gray conversion that the small hand-over FIFOs use.
// Three clock domains meet in this logic: the 875 MHz word clock (clk), and per DQ the 1.75 GHz clocks that
// tx_ser2to1 (its ck1g75) and rx_demux1to2 (its ck1g75) hand over. Every crossing goes through a 4-entry FIFO
// with Gray pointers (dq_tx_ser16to8, dq_rx_des8to16) or a two-flop synchroniser of a level.

module sync2 #(parameter int W = 1) (
  input  logic         clk,
  input  logic         rst,      // asynchronous, active high, of the destination domain
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] s1;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin s1 <= '0; q <= '0; end
    else     begin s1 <= d;  q <= s1; end
endmodule

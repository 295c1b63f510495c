// Reset synchroniser of one clock domain (see sync2.sv for the slice's clock domains).
// Reset of one domain: asserts with rst_in at once, releases two clock edges after rst_in falls.
module rst_sync (
  input  logic clk,
  input  logic rst_in,
  output logic rst_out
);
  logic s1;
  always_ff @(posedge clk or posedge rst_in)
    if (rst_in) begin s1 <= 1'b1; rst_out <= 1'b1; end
    else        begin s1 <= 1'b0; rst_out <= s1;   end
endmodule

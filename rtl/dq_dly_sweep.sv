// Delay sweep of one DQ: steps the forwarded clock's delay code over all 64 codes; at each code it waits
// settle_words words (the delay line, the demultiplexer and the hand-over FIFO settle, and the
// self-synchronising checker re-synchronises), then counts the errors of the self-synchronising PRBS7 checker
// (and thermometer bubbles) over count_words words. It keeps the widest run of consecutive error-free codes
// (the first of equal ones) and ends with the code at its centre, start + (length - 1) / 2.
// nowin: no run of at least min_win codes (min_win >= 1): the sweep fails plainly and the code returns to the
// one in use before the sweep. Bounded: 64 x (settle_words + count_words) words.
// pt_strobe / pt_code / pt_err: each code's error count as it is finished (for status and the bench's trace).

module dq_dly_sweep #(
  parameter logic [5:0] RST_CODE = 6'd32
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        valid,
  input  logic [6:0]  nerr,          // errors of this word (checker bits and bubbles)
  input  logic [7:0]  settle_words,
  input  logic [7:0]  count_words,   // >= 1
  input  logic [5:0]  min_win,       // >= 1
  input  logic [5:0]  code_before,   // the code in use when the sweep starts
  output logic [5:0]  code,          // the code the delay line gets while sweeping and after
  output logic        busy,
  output logic        done,          // level, until the next start
  output logic        nowin,         // level with done
  output logic [5:0]  win_start,
  output logic [6:0]  win_len,
  output logic        pt_strobe,
  output logic [5:0]  pt_code,
  output logic [15:0] pt_err
);
  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT, S_END} state_t;
  state_t state;
  logic [7:0]  wcnt;
  logic [15:0] errs;
  logic [5:0]  run_start;
  logic [6:0]  run_len;
  logic [5:0]  best_start;
  logic [6:0]  best_len;
  logic [5:0]  c, code_prev;
  logic [15:0] errs_next;

  assign busy = (state != S_IDLE);
  assign errs_next = (errs > 16'hFFFF - 16'(nerr)) ? 16'hFFFF : errs + 16'(nerr);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; wcnt <= '0; errs <= '0; run_start <= '0; run_len <= '0; best_start <= '0;
      best_len <= '0; c <= RST_CODE; code_prev <= RST_CODE; done <= 1'b0; nowin <= 1'b0;
      pt_strobe <= 1'b0; pt_code <= '0; pt_err <= '0;
    end else begin
      pt_strobe <= 1'b0;
      if (start) begin
          state <= S_SETTLE; c <= 6'd0; code_prev <= code_before; wcnt <= '0; errs <= '0;
          run_len <= '0; best_len <= '0; best_start <= '0; run_start <= '0; done <= 1'b0; nowin <= 1'b0;
      end else case (state)
        S_IDLE: ;
        S_SETTLE: if (valid) begin
          if (wcnt + 8'd1 >= settle_words) begin state <= S_COUNT; wcnt <= '0; errs <= '0; end
          else wcnt <= wcnt + 8'd1;
        end
        S_COUNT: if (valid) begin
          if (wcnt + 8'd1 >= count_words) begin
            // this code is finished: extend or close the run of error-free codes
            pt_strobe <= 1'b1; pt_code <= c; pt_err <= errs_next;
            if (errs_next == 16'd0) begin
              if (run_len == 7'd0) run_start <= c;
              run_len <= run_len + 7'd1;
              if (run_len + 7'd1 > best_len) begin
                best_len   <= run_len + 7'd1;
                best_start <= (run_len == 7'd0) ? c : run_start;
              end
            end else run_len <= '0;
            wcnt <= '0; errs <= '0;
            if (c == 6'd63) state <= S_END;
            else begin c <= c + 6'd1; state <= S_SETTLE; end
          end else begin
            wcnt <= wcnt + 8'd1; errs <= errs_next;
          end
        end
        S_END: begin
          if (best_len == 7'd0 || best_len < {1'b0, min_win}) begin
            nowin <= 1'b1; c <= code_prev;
          end else c <= best_start + 6'((best_len - 7'd1) >> 1);
          state <= S_IDLE; done <= 1'b1;
        end
        default: state <= S_IDLE;
      endcase
    end

  assign code      = c;
  assign win_start = best_start;
  assign win_len   = best_len;
endmodule

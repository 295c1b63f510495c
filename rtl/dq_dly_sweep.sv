// Delay sweep of one DQ: steps the forwarded clock's delay code over all 64 codes; at each code it waits
// settle_words words (the delay line, the demultiplexer and the hand-over FIFO settle, and the
// self-synchronising checker re-synchronises), then watches count_words words for an error (the registered
// any-error flag of dq_core: a checker bit or a thermometer bubble in the word). A code is open when none of its
// counted words had an error. The sweep keeps the widest run of consecutive open codes (the first of equal ones)
// and ends with the code at its centre, start + (length - 1) / 2.
// The code register: the delay line's code (dly_code). The bus writes it while the sweep is not running; the
// sweep starts from code 0 and leaves its result in it.
// min_win (>= 1; the register's reset value is 4 codes, about 8 ps at ss): a widest run shorter than this is no
// window: the sweep fails plainly (nowin) and the code returns to the one in use before the sweep.
// The ends of the range: a run that includes code 0 or code 63 is measured as far as the range goes (the eye may
// go on beyond it); it competes by what was seen, its centre is the centre of what was seen, and at_end says that
// the window chosen touches an end (status only: the delay line spans more than a UI at every corner, so an eye
// cut by one end reappears near the other).
// Bounded: 64 x (settle_words + count_words) words.
// pt_strobe / pt_code / pt_err: each code's count of errored words (0..count_words) as it is finished (status and
// the bench's trace).

module dq_dly_sweep #(
  parameter logic [5:0] RST_CODE = 6'd32
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        valid,         // a word's error flag this cycle
  input  logic        err,           // the word had an error
  input  logic [7:0]  settle_words,
  input  logic [7:0]  count_words,   // >= 1
  input  logic [5:0]  min_win,       // >= 1
  input  logic        wr_en,         // bus: write the code (ignored while busy)
  input  logic [5:0]  wr_code,
  output logic [5:0]  code,          // the code the delay line gets
  output logic        busy,
  output logic        done,          // level, until the next start
  output logic        nowin,         // level with done
  output logic        at_end,        // level with done: the window chosen includes code 0 or 63
  output logic [5:0]  win_start,
  output logic [6:0]  win_len,
  output logic        pt_strobe,
  output logic [5:0]  pt_code,
  output logic [7:0]  pt_err
);
  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT, S_END} state_t;
  state_t state;
  logic [7:0]  wcnt;
  logic [7:0]  nerr_w;               // errored words of this code (saturating)
  logic [5:0]  run_start, best_start, c, code_prev;
  logic [6:0]  run_len, best_len;
  logic        open_c;               // this code had no errored word

  assign busy   = (state != S_IDLE);
  assign open_c = (nerr_w == 8'd0) && !err;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= S_IDLE; wcnt <= '0; nerr_w <= '0; run_start <= '0; run_len <= '0; best_start <= '0;
      best_len <= '0; c <= RST_CODE; code_prev <= RST_CODE; done <= 1'b0; nowin <= 1'b0; at_end <= 1'b0;
      pt_strobe <= 1'b0; pt_code <= '0; pt_err <= '0;
    end else begin
      pt_strobe <= 1'b0;
      if (start) begin
          state <= S_SETTLE; c <= 6'd0; code_prev <= c; wcnt <= '0; nerr_w <= '0;
          run_len <= '0; best_len <= '0; best_start <= '0; run_start <= '0; done <= 1'b0; nowin <= 1'b0;
          at_end <= 1'b0;
      end else case (state)
        S_IDLE: if (wr_en) c <= wr_code;
        S_SETTLE: if (valid) begin
          if (wcnt + 8'd1 >= settle_words) begin state <= S_COUNT; wcnt <= '0; nerr_w <= '0; end
          else wcnt <= wcnt + 8'd1;
        end
        S_COUNT: if (valid) begin
          if (wcnt + 8'd1 >= count_words) begin
            // this code is finished: extend or close the run of open codes
            pt_strobe <= 1'b1; pt_code <= c; pt_err <= (err && nerr_w != 8'hFF) ? nerr_w + 8'd1 : nerr_w;
            if (open_c) begin
              if (run_len == 7'd0) run_start <= c;
              run_len <= run_len + 7'd1;
              if (run_len + 7'd1 > best_len) begin
                best_len   <= run_len + 7'd1;
                best_start <= (run_len == 7'd0) ? c : run_start;
              end
            end else run_len <= '0;
            wcnt <= '0; nerr_w <= '0;
            if (c == 6'd63) state <= S_END;
            else begin c <= c + 6'd1; state <= S_SETTLE; end
          end else begin
            wcnt <= wcnt + 8'd1;
            if (err && nerr_w != 8'hFF) nerr_w <= nerr_w + 8'd1;
          end
        end
        S_END: begin
          if (best_len == 7'd0 || best_len < {1'b0, min_win}) begin
            nowin <= 1'b1; c <= code_prev;
          end else begin
            c <= best_start + 6'((best_len - 7'd1) >> 1);
            at_end <= (best_start == 6'd0) || (7'(best_start) + best_len == 7'd64);
          end
          state <= S_IDLE; done <= 1'b1;
        end
        default: state <= S_IDLE;
      endcase
    end

  assign code      = c;
  assign win_start = best_start;
  assign win_len   = best_len;
endmodule

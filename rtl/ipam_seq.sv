// Training sequencer: ZQ calibration, then the slicers' offset trim, then threshold adaptation, then the delay
// sweep, then mission mode (entered through word alignment); each step only if its bit of step_en is set, each
// with its own time-out (word-clock cycles, from a register with a reset value). The trim needs no sampling
// instant (its inputs are held: rx_ctle's cal), so it runs ahead of both sweeps. When both threshold adaptation
// and the delay sweep are enabled, a first delay sweep runs before the adaptation, on the DACs' start codes (the
// nominal thresholds): adaptation tracks the levels with the slicers themselves and needs an open eye, and at the
// delay register's reset code the clock can sit in the data's crossing (it did at ss_0p665V_100C,
// docs/failures/logic-threshold-closed-eye.md); the second sweep then centres the clock on the adapted
// thresholds. Both sweeps report as step 3. The first sweep only needs an open code for the adaptation (it
// accepts a window of one code); the second, whose code is the one kept, needs the narrowest window of the
// register DLY_CFG[21:16].
// The status says which step failed and why (docs/registers.md):
//   state      0 idle, 1 ZQ, 2 threshold adaptation, 3 delay sweep, 4 word alignment, 5 mission mode, 6 failed,
//              7 offset trim
//   fail_step  0 none, 1 ZQ, 2 threshold, 3 delay, 4 mission entry (alignment), 7 offset trim
//   fail_code  0 none, 1 time-out, 2 no open delay window, 3 ZQ code out of range, 4 threshold code at an end
//              of the DAC's range, 5 trim code at an end of its range
// A step whose engine cannot finish (a ZQ search held at the end of its range, a reference that never locks, a
// marker that never arrives) ends in its time-out; the ZQ engine is aborted so that it puts out its clamped codes.

module ipam_seq (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [4:0]  step_en,        // [0] ZQ [1] threshold [2] delay [3] mission entry [4] offset trim
  input  logic [23:0] to_zq, to_thr, to_dly, to_mis, to_trm,
  input  logic        zq_done, zq_range,
  input  logic        trm_done, trm_sat,     // all DQs done / any DQ with a trim code at an end
  input  logic        thr_done, thr_sat,     // all DQs done / any DQ at an end of the DAC range
  input  logic        dly_done, dly_nowin,   // all DQs done / any DQ without an open window
  input  logic        mis_done,              // all DQs aligned
  output logic        zq_start, zq_abort, trm_start, thr_start, dly_start, align_start,
  output logic [3:0]  state,
  output logic        dly_pre,        // the delay sweep under way is the first one (ahead of threshold adaptation)
  output logic [3:0]  fail_step,
  output logic [3:0]  fail_code
);
  localparam logic [3:0] ST_IDLE = 4'd0, ST_ZQ = 4'd1, ST_THR = 4'd2, ST_DLY = 4'd3, ST_MIS = 4'd4,
                         ST_PASS = 4'd5, ST_FAIL = 4'd6, ST_TRM = 4'd7;
  logic [23:0] tcnt;
  logic        entered;   // the step's start pulse has gone out (its done flags are the new ones from then)
  logic        pre;       // the delay sweep under way is the first one, ahead of threshold adaptation
  assign dly_pre = pre;

  // the first enabled step at or after s
  function automatic logic [3:0] next_step(input logic [3:0] s, input logic [3:0] en);
    if (s <= ST_ZQ  && en[0]) return ST_ZQ;
    if (s <= ST_THR && en[1]) return ST_THR;
    if (s <= ST_DLY && en[2]) return ST_DLY;
    if (s <= ST_MIS && en[3]) return ST_MIS;
    return ST_PASS;
  endfunction

  // the step that follows the offset trim (or ZQ when the trim is off): the first delay sweep when adaptation and
  // the sweep are both enabled, else the next enabled step
  function automatic logic [3:0] after_trm(input logic [3:0] en);
    if (en[1] && en[2]) return ST_DLY;
    return next_step(ST_THR, en);
  endfunction

  // the step that follows ZQ (or starts training when ZQ is off): the offset trim, else as after it
  function automatic logic [3:0] after_zq(input logic [4:0] en);
    if (en[4]) return ST_TRM;
    return after_trm(en[3:0]);
  endfunction

  // a step that runs (its time-out counts): ZQ .. mission entry, and the offset trim
  function automatic logic running(input logic [3:0] s);
    return (s >= ST_ZQ && s <= ST_MIS) || s == ST_TRM;
  endfunction

  function automatic logic [23:0] tout(input logic [3:0] s);
    case (s)
      ST_ZQ:   return to_zq;
      ST_THR:  return to_thr;
      ST_DLY:  return to_dly;
      ST_TRM:  return to_trm;
      default: return to_mis;
    endcase
  endfunction

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state <= ST_IDLE; fail_step <= '0; fail_code <= '0; tcnt <= '0; entered <= 1'b0; pre <= 1'b0;
      zq_start <= 1'b0; zq_abort <= 1'b0; trm_start <= 1'b0; thr_start <= 1'b0; dly_start <= 1'b0;
      align_start <= 1'b0;
    end else begin
      zq_start <= 1'b0; zq_abort <= 1'b0; trm_start <= 1'b0; thr_start <= 1'b0; dly_start <= 1'b0;
      align_start <= 1'b0;
      if (start) begin
        if (step_en[0]) begin
          state <= ST_ZQ; tcnt <= tout(ST_ZQ); pre <= 1'b0;
        end else begin
          state <= after_zq(step_en); tcnt <= tout(after_zq(step_en));
          pre <= !step_en[4] && step_en[1] && step_en[2];
        end
        fail_step <= '0; fail_code <= '0; entered <= 1'b0;
      end else if (running(state)) begin
        if (!entered) begin
          entered     <= 1'b1;
          zq_start    <= (state == ST_ZQ);
          trm_start   <= (state == ST_TRM);
          thr_start   <= (state == ST_THR);
          dly_start   <= (state == ST_DLY);
          align_start <= (state == ST_MIS);
        end else if (tcnt == 24'd0) begin
          state <= ST_FAIL; fail_step <= state; fail_code <= 4'd1;
          zq_abort <= (state == ST_ZQ);
        end else begin
          tcnt <= tcnt - 24'd1;
          // the engines' done flags fall on their start pulse; one cycle after 'entered' they are fresh
          if (!zq_start && !trm_start && !thr_start && !dly_start && !align_start) begin
            case (state)
              ST_ZQ: if (zq_done) begin
                if (zq_range) begin state <= ST_FAIL; fail_step <= ST_ZQ; fail_code <= 4'd3; end
                else begin state <= after_zq(step_en); tcnt <= tout(after_zq(step_en));
                           pre <= !step_en[4] && step_en[1] && step_en[2]; entered <= 1'b0; end
              end
              ST_TRM: if (trm_done) begin
                if (trm_sat) begin state <= ST_FAIL; fail_step <= ST_TRM; fail_code <= 4'd5; end
                else begin state <= after_trm(step_en[3:0]); tcnt <= tout(after_trm(step_en[3:0]));
                           pre <= step_en[1] && step_en[2]; entered <= 1'b0; end
              end
              ST_THR: if (thr_done) begin
                if (thr_sat) begin state <= ST_FAIL; fail_step <= ST_THR; fail_code <= 4'd4; end
                else begin state <= next_step(ST_DLY, step_en[3:0]); tcnt <= tout(next_step(ST_DLY, step_en[3:0]));
                           entered <= 1'b0; end
              end
              ST_DLY: if (dly_done) begin
                if (dly_nowin) begin state <= ST_FAIL; fail_step <= ST_DLY; fail_code <= 4'd2; end
                else if (pre) begin state <= ST_THR; tcnt <= tout(ST_THR); pre <= 1'b0; entered <= 1'b0; end
                else begin state <= next_step(ST_MIS, step_en[3:0]); tcnt <= tout(next_step(ST_MIS, step_en[3:0]));
                           entered <= 1'b0; end
              end
              ST_MIS: if (mis_done) state <= ST_PASS;
              default: ;
            endcase
          end
        end
      end
    end
endmodule

// Behavioural comparator and charge amplifier for the search logic's bench.
//
// While S2 holds OUT:  OUT = VREF + frozen - 2 mV * (trim - 32) + (half ? 0 : 1 mV)
// (a plate at VSTEP lowers OUT by one 2 mV step; the half unit dropped to AVSS raises it by
// half a step). frozen is the offset that the last transfer froze as S3 opened: pre, plus a front
// end still moving at drift_uv per cycle times the clamp-to-S3 interval in cycles (a pixel climbing
// to its reset level moves B between the clamp's opening and S3's). The comparator decides
// OUT > VREF on the rising edge of latch, after its decision delay, and holds the decision until the
// next latch. Voltages are integer microvolts, so that a residual on a boundary compares exactly.
// Asleep (cmp_en = 0, or awake for less than T_WAKE_NS) the comparator decides wrong: the inverse of
// the awake decision, so that a latch at such a time shows in the search's code; asleep_latches
// counts those latches.
`timescale 1ns/1ps

module cmp_model #(
    parameter real T_DECIDE_NS = 30.0,     // shifter plus latch delay, well inside one cycle
    parameter real T_WAKE_NS   = 1000.0    // cmp_en rising to decisions that can be trusted
) (
    input  logic       s2,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       latch,
    input  logic       cmp_en,
    input  logic       clamp,
    input  logic       s3,
    input  integer     pre_uv,             // offset of OUT before trim (code 32, half at rest)
    input  integer     drift_uv,           // front end moving: OUT offset gained per cycle of clamp-to-S3
    output logic       cmp
);
  localparam integer STEP_UV = 2000;

  // OUT - VREF, in microvolts
  function automatic integer out_uv(input integer pre, input logic [5:0] code, input logic h);
    out_uv = pre - STEP_UV * (integer'(code) - 32) + (h ? 0 : STEP_UV / 2);
  endfunction

  realtime t_clamp_open = 0.0;
  integer  frozen_uv = 0;
  always @(negedge clamp) t_clamp_open = $realtime;
  always @(negedge s3) frozen_uv = pre_uv + $rtoi(drift_uv * ($realtime - t_clamp_open) / 100.0);

  realtime t_wake = 0.0;
  integer  asleep_latches = 0;
  always @(posedge cmp_en) t_wake = $realtime;

  initial cmp = 1'b0;
  always @(posedge latch) begin
    bit awake, d;
    awake = (cmp_en === 1'b1) && ($realtime - t_wake >= T_WAKE_NS);
    d = s2 && (out_uv(frozen_uv, trim, half) > 0);
    if (!awake) asleep_latches++;
    #(T_DECIDE_NS) cmp = awake ? d : !d;
  end
endmodule

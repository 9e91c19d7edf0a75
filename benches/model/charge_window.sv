// charge_window -- a frame's charge as the transistor benches measure it, for the model's Icarus tops.
//
// The photocurrent integrated from the clamp's opening to S3's opening (arclume.measure.readout reads
// the transistors' frames the same way), piecewise constant between its changes. Windows count only
// while `armed` is high (the tops arm it with cal_done, so that calibration's transfers are left out).
// q_c is the last window's charge in coulombs, held from S3's opening until the next window opens.
`timescale 1ns/1ps

module charge_window (
    input  real  iph_a,      // photocurrent (A)
    input  logic clamp,
    input  logic s3,
    input  logic armed,
    output real  q_c
);
  real  t_q = 0.0, i_q = 0.0;
  logic in_win = 1'b0;
  initial q_c = 0.0;

  always @(iph_a or in_win) begin
    if (in_win) q_c = q_c + i_q * ($realtime - t_q) * 1.0e-9;
    t_q = $realtime; i_q = iph_a;
  end
  always @(negedge clamp) if (armed) begin q_c = 0.0; t_q = $realtime; in_win = 1'b1; end
  always @(negedge s3) if (in_win) begin
    q_c = q_c + i_q * ($realtime - t_q) * 1.0e-9; t_q = $realtime; in_win = 1'b0;
  end
endmodule

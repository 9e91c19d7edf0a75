// ctrl_hold -- bench fixture of the drift bench: the controller as the SPICE benches run it
// (arclume_ctrl behind its clock guard, tests/logic/arclume_ctrl_cosim.sv), with the trim code held at
// a code given from outside once calibration is done. Simulation only; the product is
// rtl/arclume_ctrl.sv alone, and it runs here unchanged.
//
// +code=N (0..63) is the code that calibration found at 27 C. The search still runs at the bench's
// own temperature, but wherever the controller applies its code after calibration (cal_done = 1 and
// s2 = 1: idle, and each frame from S2's closing on) trim carries N instead. During the search and
// at rest (trim = 32, s2 = 0) the controller's own trim passes. So a frame at another temperature is
// read with the 27 C code, as a part calibrated once at 27 C would read it.
//
// Ports as arclume_ctrl_cosim (d_cosim maps them in this order: inputs, then outputs, buses MSB first).
`timescale 1ns/1ps

module ctrl_hold (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cal,
    input  logic        gain4,
    input  logic [13:0] tint,
    input  logic        cmp,
    output logic        rst_pix,
    output logic        sel,
    output logic        clamp,
    output logic        s1,
    output logic        s2,
    output logic        s3,
    output logic        latch,
    output logic [5:0]  trim,
    output logic        half,
    output logic        g4,
    output logic        cmp_en,
    output logic        cal_done,
    output logic        cal_sat,
    output logic        cal_err
);
  integer     code_arg;
  logic [5:0] held;
  logic [5:0] own_trim;

  initial begin
    if (!$value$plusargs("code=%d", code_arg) || code_arg < 0 || code_arg > 63)
      $fatal(1, "ctrl_hold: give the held trim code as +code=N, N in 0..63");
    held = code_arg[5:0];
    $display("ctrl_hold: trim held at code %0d after calibration", held);
  end

  arclume_ctrl_cosim ctrl (.clk, .rst_n, .start, .cal, .gain4, .tint, .cmp, .rst_pix, .sel, .clamp, .s1,
                           .s2, .s3, .latch, .trim(own_trim), .half, .g4, .cmp_en, .cal_done, .cal_sat,
                           .cal_err);

  assign trim = (cal_done && s2) ? held : own_trim;

  // The code that the search found at this temperature (not applied), for the record.
  always @(posedge cal_done) begin
    #1;
    $display("ctrl_hold: search ended on code %0d at %0.1f ns", own_trim, $realtime);
  end
endmodule

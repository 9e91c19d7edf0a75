// arclume_ctrl as d_cosim runs it in the SPICE benches (spice/ctrl_io.spice): the controller behind a
// guard on its clock input. Simulation only; the product is rtl/arclume_ctrl.sv alone.
//
// d_cosim passes each input event to Icarus as soon as ngspice's timestep holds it, and cannot take
// it back: when ngspice then rejects that step and solves it again, the analog clock's threshold
// crossing lands a few tens of ps later and reaches Icarus a second time, so the controller counted
// one clock edge twice (doc/notes/cosim-double-clock-edge.md). The guard passes a clock change only
// when the last one is more than 10 ns old: a replay comes within one timestep (<= 5 ns), a real
// edge of the 10 MHz clock 50 ns after the last.
`timescale 1ns/1ps

module arclume_ctrl_cosim (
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
  localparam realtime HOLD_NS = 10.0;

  logic    clk_g = 1'b0;
  realtime t_last = -1.0e9;

  always @(clk)
    if (clk !== clk_g && $realtime - t_last > HOLD_NS) begin
      clk_g  = clk;
      t_last = $realtime;
    end

  arclume_ctrl ctrl (.clk(clk_g), .rst_n, .start, .cal, .gain4, .tint, .cmp, .rst_pix, .sel, .clamp,
                     .s1, .s2, .s3, .latch, .trim, .half, .g4, .cmp_en, .cal_done, .cal_sat, .cal_err);
endmodule

// reset_test -- the controller's asynchronous reset in every state it has, in Icarus.
//
// arclume_ctrl (rtl/arclume_ctrl.sv, as it is) with the real-number channel model
// (model/arclume_channel_model.sv, its defaults) answering its compares; the model's pre-trim offset
// changes from one reset to the next (+22, -3.3, +61.9, -64.5, +70, -70, +0.7, +33.1 mV, the same in
// x2 and x4), so that the searches end on many codes, both saturated ends among them. Clock 10 MHz,
// rising edges at 50 ns + k * 100 ns.
//
// From time 0 rst_n, start, cal, gain4 and tint are unknown; rst_n falls (from x) at 130 ns, and the
// others take 0, 0, 0 and 100 then. Then rst_n is asserted again, one assertion after another, in
// every state:
//   calibration   10 ns after the release, before edge 0 (the synchroniser's first cycle; twice), and
//                 at every edge 0..65 after the release (synchroniser, search, check transfer, the edge
//                 of cal_done, idle after it); at edge 0 rst_n has been high across one edge (the
//                 synchroniser's first stage set)
//   on demand     at every edge 0..65 of a calibration on demand (cal raised in idle, seen at the third
//                 edge: its cycle 0)
//   idle          1, 2, 5 and 50 cycles after cal_done; at idle cycle 5 with start high (risen two
//                 cycles before, held through the release, dropped at the next calibration's edge 30);
//                 at idle cycle 4 with start rising in the same time step as rst_n falls; with cal high
//                 (risen in idle, held through the release, dropped at edge 30)
//   frame         at every frame cycle 0..131 (115 on: idle outputs; the frame holds requests to 121);
//                 with start held high from the frame's start at cycles 10, 60 and 121 (and through the
//                 release); a frame of tint 10000 at cycles 5, 12, 13, 5000, 10011 .. 10015 and 10021
//                 (each followed, after the release's calibration, by a frame of tint 37 run whole)
//   held requests a start seen in a calibration (edge 30), a cal seen in a frame (cycle 50), a start
//                 seen in a frame (cycle 50), a cal seen in a calibration on demand (its edge 20), a cal
//                 and a start in a frame (cycle 50): rst_n 10 cycles later; no request may survive it
//   x4            gain4 high: at calibration edges 1, 2, 3 and 30, in idle, at frame cycle 60
//   release glitch rst_n high for 20 ns, and for 1 ns, between two edges, then low again
// each once between two clock edges (37 ns after one) and once on a clock edge (rst_n falls in the same
// time step as clk rises), except the power-up fall, the falls before edge 0, the glitches, the held
// requests and the tint 10000 frame (between edges only). rst_n stays low for 1 to 3 edges, then is
// released 30 ns after an edge.
//
// After each assertion: 1 ns later (no clock edge) and 20 ns after every following edge, every output
// bit must be 0 or 1 (no x, no z), and the outputs must be the reset state
//   rst_pix 1, sel 1, clamp 1, s1 1, s3 1, s2 0, latch 0, trim 32, half 1, g4 0, cmp_en 0,
//   cal_done 0, cal_sat 0, cal_err 0
// while rst_n is low; from the release through edge 17 the calibration's first rows: the same
// switches and flags, cmp_en 1 (from edge 0), g4 0 at edges 0 and 1 and gain4 from edge 2. From edge
// 18 on, through the next calibration (or until the next assertion, when that comes first), no output
// may be x or z; a calibration that runs to its end must raise cal_done at edge 62 after the release,
// and the channel must be idle at edges 63 and 64 (rst_pix 1, clamp 1, s1 0, s3 0, s2 1, cmp_en 1: the
// comparator sleeps 5 edges after cal_done's,
// cal_done 1, g4 = gain4): no request held before the reset survives it. Every frame that runs to
// S3's opening must hold the clamp open for the tint the bench set (10 to 10000 cycles): the frame
// counter starts afresh after a reset.
//
// Prints one line for each assertion, "PASS reset k: ..." or "FAIL reset k: ...", then
//   unknown_outputs = N      output bits found x or z, summed over every check
//   reset_state_errors = K   known output bits off the state due (reset state, the calibration's first
//                            rows, idle at 63 and 64), summed over every check; wrong exposures count
//   assertions = A           resets made (the fall from x at 130 ns included)
//   samples = S              checks of the outputs made (each of all 19 output bits)
//   checks = A               one named check for each assertion
//   failures = F             assertions with an unknown bit, a state error or a late cal_done
// and $finish.
//
// Build: iverilog -g2012 -s reset_test rtl/arclume_ctrl.sv model/arclume_channel_model.sv
//        benches/logic/reset_test.sv; run: vvp -n (arclume/bench/logic.py does both).
`timescale 1ns/1ps

module reset_test;
  localparam real TCLK = 100.0;
  localparam integer DONE = 62;                 // cal_done's edge after the release: the first idle cycle

  logic clk = 1'b0;
  always #(TCLK / 2) clk = ~clk;

  logic rst_n = 1'bx, start = 1'bx, cal = 1'bx, gain4 = 1'bx;
  logic [13:0] tint = 'x;
  real  iph_a = 1.0e-9;
  wire  rst_pix, sel, clamp, s1, s2, s3, latch, half, g4, cmp_en, cal_done, cal_sat, cal_err, cmp;
  wire [5:0] trim;
  real  out_v;

  arclume_ctrl ctrl (.clk, .rst_n, .start, .cal, .gain4, .tint, .cmp, .rst_pix, .sel, .clamp, .s1, .s2,
                     .s3, .latch, .trim, .half, .g4, .cmp_en, .cal_done, .cal_sat, .cal_err);
  arclume_channel_model chan (.iph_a, .rst_pix, .sel, .clamp, .s1, .s2, .s3, .latch, .trim, .half, .g4,
                              .cmp_en, .cmp, .out_v);

  // {rst_pix, sel, clamp, s1, s3, s2, latch, half, trim[5:0], g4, cmp_en, cal_done, cal_sat, cal_err}
  localparam logic [18:0] RESET_STATE = {1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 6'd32,
                                         1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
  // the calibration's first rows (edges 0..17 after the release); g: g4 then
  function automatic [18:0] first_rows(input bit g);
    return {1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 6'd32, g, 1'b1, 1'b0, 1'b0, 1'b0};
  endfunction
  function automatic [18:0] outputs();
    return {rst_pix, sel, clamp, s1, s3, s2, latch, half, trim, g4, cmp_en, cal_done, cal_sat, cal_err};
  endfunction
  function automatic string show(input [18:0] v);
    return $sformatf("rst_pix %b sel %b clamp %b s1 %b s3 %b s2 %b latch %b half %b trim %b g4 %b cmp_en %b done %b sat %b err %b",
                     v[18], v[17], v[16], v[15], v[14], v[13], v[12], v[11], v[10:5], v[4], v[3], v[2], v[1], v[0]);
  endfunction

  // --- the checks -----------------------------------------------------------------------------------
  integer unknown_outputs = 0, reset_state_errors = 0, assertions = 0, failures = 0;
  integer cur_unknown = 0, cur_wrong = 0;      // of the current assertion
  string  cur_first = "";
  bit     armed = 1'b0;                        // from the first assertion on

  // The state due: 0 none (known bits only), 1 the reset state or the calibration's first rows,
  // 2 idle (edges 63 and 64 after the release)
  integer due = 0;
  integer samples = 0;                         // checks of the outputs made
  integer e_rel = -1000;                       // edge count at the last release (edge 0 = e_rel + 1)
  integer cyc = 0;
  bit     g_rel = 1'b0;                        // gain4 across the last release

  function automatic [18:0] due_state(input integer e);
    if (rst_n !== 1'b1) return RESET_STATE;
    if (due == 2) return {1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, trim, g_rel, 1'b1, 1'b1, cal_sat, cal_err};
    return first_rows((e >= 2) ? g_rel : 1'b0);
  endfunction

  task automatic note(input integer u, input integer w, input string when, input [18:0] v, input [18:0] want);
    if ((u != 0 || w != 0) && cur_first == "")
      cur_first = $sformatf("%s: %s%s", when, show(v), pick(w != 0, {"; want ", show(want)}, ""));
    cur_unknown = cur_unknown + u;
    cur_wrong = cur_wrong + w;
    unknown_outputs = unknown_outputs + u;
    reset_state_errors = reset_state_errors + w;
  endtask

  task automatic check_now(input string when);
    logic [18:0] v, want;
    integer u, w;
    samples = samples + 1;
    v = outputs();
    want = due_state(cyc - e_rel - 1);
    u = 0;
    w = 0;
    for (int b = 0; b < 19; b++) begin
      if (v[b] === 1'bx || v[b] === 1'bz) u = u + 1;
      else if (due != 0 && v[b] !== want[b]) w = w + 1;
    end
    note(u, w, when, v, want);
  endtask

  // every edge, 20 ns after it
  integer done_edge = -1;                      // edge number (after the release) where cal_done rose
  always @(posedge clk) begin
    cyc = cyc + 1;
    #20;
    if (rst_n === 1'b1 && (cyc - e_rel - 1 == DONE + 1 || cyc - e_rel - 1 == DONE + 2) && cal_end_due()) due = 2;
    if (armed) check_now($sformatf("edge %0d after the release", cyc - e_rel - 1));
    if (due == 2) due = 0;
    if (armed && done_edge < 0 && cal_done === 1'b1 && rst_n === 1'b1) done_edge = cyc - e_rel - 1;
  end

  // idle is due at edges 63 and 64 once the calibration after the release ran through
  bit release_ran = 1'b0;
  function automatic bit cal_end_due();
    return release_ran && done_edge == DONE;
  endfunction

  // Frames: the clamp must stay open for the tint set (n_want cycles) until S3 opens.
  integer n_want = 100, e_clamp = -1;
  always @(negedge clamp) if (rst_pix === 1'b0) e_clamp = cyc;
  always @(negedge s3) if (rst_pix === 1'b0 && armed) begin
    if (cyc - e_clamp != n_want)
      note(0, 1, $sformatf("a frame's S3 opened %0d cycles after its clamp (want %0d)", cyc - e_clamp, n_want),
           outputs(), outputs());
  end
  always @(posedge rst_pix) e_clamp = -1;

  // Wait until edge number n has passed, then d ns more (d >= 1).
  task automatic after_edge(input integer n, input real d);
    while (cyc < n) begin
      @(posedge clk);
      #1;
    end
    #(d - 1.0);
  endtask

  // --- one assertion --------------------------------------------------------------------------------
  string cur_what = "";
  bit    cal_end = 1'b0;                      // the calibration after the last release reached edge 65
  integer k_off = 0;

  task automatic finish_assertion();
    bit late;
    if (assertions == 0) return;
    late = cal_end && (done_edge != DONE);
    if (cur_unknown != 0 || cur_wrong != 0 || late) failures = failures + 1;
    $display("%s reset %0d: %s: %0d unknown output bits, %0d off the state due%s%s",
             pick(cur_unknown == 0 && cur_wrong == 0 && !late, "PASS", "FAIL"), assertions, cur_what,
             cur_unknown, cur_wrong,
             pick(late, $sformatf(", cal_done at edge %0d after the release (want %0d)", done_edge, DONE), ""),
             pick(cur_first == "", "", {", first at ", cur_first}));
  endtask

  // Assert rst_n now (the caller has placed the time), check at once, hold for `hold` edges, release
  // 30 ns after the last of them; the first rows are due through edge 17 after the release.
  task automatic reset_here(input string what, input integer hold);
    finish_assertion();
    rst_n = 1'b0;
    due = 1;
    armed = 1'b1;
    assertions = assertions + 1;
    cur_what = what;
    cur_unknown = 0;
    cur_wrong = 0;
    cur_first = "";
    cal_end = 1'b0;
    release_ran = 1'b0;
    #1;
    check_now("1 ns after rst_n fell");
    after_edge(cyc + hold, 30.0);
    chan.out_offset_v = offsets(k_off);
    chan.out_offset4_v = offsets(k_off);
    k_off = k_off + 1;
    e_rel = cyc;
    done_edge = -1;
    g_rel = gain4;
    rst_n = 1'b1;
  endtask

  // The first rows stay due through edge 17 after the release; from edge 18 only "known" is.
  always @(posedge clk) begin
    #25;
    if (due == 1 && rst_n === 1'b1 && cyc - e_rel - 1 >= 17) due = 0;
    if (rst_n === 1'b1 && cyc - e_rel - 1 >= 0) release_ran = 1'b1;
    if (rst_n === 1'b1 && cyc - e_rel - 1 >= DONE + 3) cal_end = 1'b1;
  end

  function automatic real offsets(input integer k);
    case (k % 8)
      0: return 22.0e-3;
      1: return -3.3e-3;
      2: return 61.9e-3;
      3: return -64.5e-3;
      4: return 70.0e-3;
      5: return -70.0e-3;
      6: return 0.7e-3;
      default: return 33.1e-3;
    endcase
  endfunction

  // Place the next assertion at edge n: between edges (37 ns after it) or on it (same time step).
  task automatic at_edge(input integer n, input bit on_edge);
    if (on_edge) begin
      while (cyc < n - 1) begin
        @(posedge clk);
        #1;
      end
      @(posedge clk);
    end else after_edge(n, 37.0);
  endtask

  // A frame: start high 10 ns after the first edge at or after edge n, for `high` edges; returns the
  // edge of frame cycle 0. tint is set with it (n_want: the exposure that the frame must take).
  task automatic frame_from(input integer n, input integer high, output integer e0);
    after_edge(n, 10.0);
    start = 1'b1;
    n_want = (tint < 10) ? 10 : (tint > 10000) ? 10000 : tint;
    e0 = cyc + 1;
    after_edge(cyc + high, 10.0);
    start = 1'b0;
  endtask

  // A calibration on demand: cal high 37 ns after the first edge at or after edge n, for three edges;
  // returns the edge of its cycle 0 (the third edge, after cal's synchroniser).
  task automatic cal_from(input integer n, output integer e0);
    after_edge(n, 37.0);
    cal = 1'b1;
    e0 = cyc + 3;
    after_edge(cyc + 3, 37.0);
    cal = 1'b0;
  endtask

  // a start pulse seen at edge e
  task automatic start_at(input integer e);
    after_edge(e - 1, 10.0);
    start = 1'b1;
    after_edge(e, 10.0);
    start = 1'b0;
  endtask

  function automatic string where(input string state, input integer n, input bit on_edge);
    return $sformatf("%s %0d, %s", state, n, pick(on_edge, "on the clock edge", "between edges"));
  endfunction
  function automatic string pick(input bit c, input string a, input string b);
    if (c) return a;
    return b;
  endfunction

  integer e0, e1, hold;
  initial begin : run
    hold = 1;
    // from time 0: the pins unknown; rst_n falls from x between the second and third edge
    #130.0;
    start = 1'b0; cal = 1'b0; gain4 = 1'b0; tint = 14'd100;
    reset_here("power-up: rst_n from unknown to low, between edges", 3);

    // calibration: before edge 0 (synchroniser), then every edge 0..65 after the release
    for (int on = 0; on < 2; on++) begin
      #10.0;                                          // 40 ns after the release: before edge 0
      reset_here($sformatf("calibration before edge 0 (synchroniser), between edges, held %0d edges", 1 + on), 1 + on);
      for (int e = 0; e <= DONE + 3; e++) begin
        at_edge(e_rel + 1 + e, on[0]);
        reset_here(where("calibration edge", e, on[0]), 1 + (e % 3));
      end
    end

    // a calibration on demand: every edge 0..65 of it
    for (int on = 0; on < 2; on++)
      for (int e = 0; e <= DONE + 3; e++) begin
        cal_from(e_rel + 1 + DONE + 3, e0);
        at_edge(e0 + e, on[0]);
        reset_here(where("calibration on demand, edge", e, on[0]), 1 + (e % 3));
      end

    // idle after cal_done (edge 62): 1, 2, 5, 50 cycles on
    for (int on = 0; on < 2; on++) begin
      int ms [4];
      ms[0] = 1; ms[1] = 2; ms[2] = 5; ms[3] = 50;
      for (int a = 0; a < 4; a++) begin
        at_edge(e_rel + 1 + DONE + ms[a], on[0]);
        reset_here(where("idle cycle", ms[a], on[0]), 2);
      end
    end
    // idle with start high: held from a cycle before the assertion through the release, dropped at
    // calibration edge 30; and rising in the same time step as rst_n falls
    for (int on = 0; on < 2; on++) begin
      after_edge(e_rel + 1 + DONE + 3, 10.0);
      start = 1'b1;
      at_edge(e_rel + 1 + DONE + 5, on[0]);
      reset_here(where("idle with start high, idle cycle", 5, on[0]), 2);
      after_edge(e_rel + 1 + 30, 10.0);
      start = 1'b0;
    end
    at_edge(e_rel + 1 + DONE + 4, 1'b1);
    start = 1'b1;
    reset_here("idle, start rising with rst_n falling, on the clock edge", 1);
    after_edge(cyc + 1, 10.0);
    start = 1'b0;
    // idle with cal high: risen in idle, held through the release (no request), dropped at edge 30
    for (int on = 0; on < 2; on++) begin
      after_edge(e_rel + 1 + DONE + 3, 37.0);
      cal = 1'b1;
      at_edge(e_rel + 1 + DONE + 5, on[0]);
      reset_here(where("idle with cal high, idle cycle", 5, on[0]), 2);
      after_edge(e_rel + 1 + 30, 37.0);
      cal = 1'b0;
    end

    // every frame cycle, between and on edges; frames start 2 cycles after cal_done
    for (int on = 0; on < 2; on++)
      for (int f = 0; f <= 131; f++) begin
        frame_from(e_rel + 1 + DONE + 2, 1, e0);
        at_edge(e0 + f, on[0]);
        reset_here(where("frame cycle", f, on[0]), 1 + (f % 3));
      end
    // frames with start held high from the frame's start through the assertion and the release,
    // dropped at calibration edge 30
    for (int on = 0; on < 2; on++) begin
      int fs [3];
      fs[0] = 10; fs[1] = 60; fs[2] = 121;
      for (int a = 0; a < 3; a++) begin
        after_edge(e_rel + 1 + DONE + 2, 10.0);
        start = 1'b1;
        n_want = 100;
        e0 = cyc + 1;
        at_edge(e0 + fs[a], on[0]);
        reset_here(where("frame with start held high, frame cycle", fs[a], on[0]), 2);
        after_edge(e_rel + 1 + 30, 10.0);
        start = 1'b0;
      end
    end
    // a frame of tint 10000 (the frame counter's longest); after each, a frame of tint 37 run whole
    begin : long_frame
      int fl [10];
      fl[0] = 5; fl[1] = 12; fl[2] = 13; fl[3] = 5000; fl[4] = 10011; fl[5] = 10012; fl[6] = 10013;
      fl[7] = 10014; fl[8] = 10015; fl[9] = 10021;
      for (int a = 0; a < 10; a++) begin
        tint = 14'd10000;
        frame_from(e_rel + 1 + DONE + 2, 1, e0);
        tint = 14'd100;
        at_edge(e0 + fl[a], 1'b0);
        reset_here(where("frame of tint 10000, frame cycle", fl[a], 1'b0), 2);
        tint = 14'd37;
        frame_from(e_rel + 1 + DONE + 3, 1, e0);
        tint = 14'd100;
        after_edge(e0 + 70, 10.0);
      end
    end

    // held requests, then rst_n 10 cycles after: none survives (idle at 63 and 64 after the release)
    for (int a = 0; a < 2; a++) begin
      start_at(e_rel + 1 + 30);                                     // a start in a calibration
      at_edge(e_rel + 1 + 40, 1'b0);
      reset_here("a start held from calibration edge 30, rst_n at edge 40, between edges", 2);
      frame_from(e_rel + 1 + DONE + 2, 1, e0);                            // a cal in a frame
      after_edge(e0 + 49, 37.0);
      cal = 1'b1;
      after_edge(e0 + 52, 37.0);
      cal = 1'b0;
      at_edge(e0 + 60, 1'b0);
      reset_here("a cal held from frame cycle 50, rst_n at frame cycle 60, between edges", 2);
      frame_from(e_rel + 1 + DONE + 2, 1, e0);                            // a start in a frame
      start_at(e0 + 50);
      at_edge(e0 + 60, 1'b0);
      reset_here("a start held from frame cycle 50, rst_n at frame cycle 60, between edges", 2);
      cal_from(e_rel + 1 + DONE + 3, e0);                                 // a cal in a calibration on demand
      after_edge(e0 + 17, 37.0);
      cal = 1'b1;
      after_edge(e0 + 20, 37.0);
      cal = 1'b0;
      at_edge(e0 + 30, 1'b0);
      reset_here("a cal held from edge 20 of a calibration on demand, rst_n at its edge 30, between edges", 2);
      frame_from(e_rel + 1 + DONE + 2, 1, e0);                            // a cal and a start in a frame
      after_edge(e0 + 47, 37.0);
      cal = 1'b1;
      start_at(e0 + 50);
      after_edge(e0 + 50, 37.0);
      cal = 1'b0;
      at_edge(e0 + 60, 1'b0);
      reset_here("a cal and a start held from frame cycle 50, rst_n at frame cycle 60, between edges", 2);
    end

    // x4: gain4 high from idle on
    after_edge(e_rel + 1 + DONE + 11, 37.0);
    gain4 = 1'b1;
    for (int on = 0; on < 2; on++) begin
      int ce [4];
      ce[0] = 1; ce[1] = 2; ce[2] = 3; ce[3] = 30;
      at_edge(e_rel + 1 + DONE + 13, on[0]);
      reset_here(where("x4: idle after a calibration in x2, gain4 high, idle cycle", 13, on[0]), 2);
      for (int a = 0; a < 4; a++) begin
        at_edge(e_rel + 1 + ce[a], on[0]);
        reset_here(where("x4: calibration edge", ce[a], on[0]), 2);
      end
      at_edge(e_rel + 1 + DONE + 5, on[0]);
      reset_here(where("x4: idle cycle", 5, on[0]), 2);
      frame_from(e_rel + 1 + DONE + 2, 1, e0);
      at_edge(e0 + 60, on[0]);
      reset_here(where("x4: frame cycle", 60, on[0]), 2);
    end
    after_edge(e_rel + 1 + DONE + 3, 37.0);
    gain4 = 1'b0;

    // release glitches: rst_n high for 20 ns, and for 1 ns, between two edges
    after_edge(e_rel + 1 + DONE + 11, 37.0);
    reset_here("idle cycle 11, between edges (before a release glitch)", 1);
    #20.0;
    reset_here("release glitch of 20 ns between edges", 2);
    #1.0;
    reset_here("release glitch of 1 ns between edges", 2);

    // the last calibration to its end
    after_edge(e_rel + 1 + DONE + 11, 25.0);
    finish_assertion();
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_state_errors = %0d", reset_state_errors);
    $display("assertions = %0d", assertions);
    $display("samples = %0d", samples);
    $display("checks = %0d", assertions);
    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that hangs is a failure too.
  initial begin
    #60_000_000;
    $display("FAIL reset_test: time-out at %0.1f us", $realtime / 1000.0);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_state_errors = %0d", reset_state_errors);
    $display("assertions = %0d", assertions);
    $display("samples = %0d", samples);
    $display("checks = %0d", assertions);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule

// Self-checking Icarus bench of arclume_ctrl around the behavioural comparator (cmp_model).
//
// Checks: the reset state (asynchronous, no unknown output); the calibration sequence; the known
// answers of the half-unit rounding (+4.9 -> 34, -4.9 -> 30, +10.9 -> 37, +11.1 -> 38,
// -10.9 -> 27 mV); a sweep of the pre-trim offset over -1.0 .. +3.0 mV in 0.1 mV steps with
// |residual| <= 1 mV; both ends of the range (+-70 mV saturate, +-60 mV do not); cycles to
// cal_done <= 64; cmp_en high through every calibration and 4 edges after its cal_done, low from the
// 5th, and no latch while it is low; a readout
// frame (timing, S3 before S1 before S2, the idle state after); start during calibration held and
// run after it, a second start during a frame held and run after it; the exposure's clamp-to-S3
// interval at tint 0, 9, 10, 100, 10000, 10001, 16383 (10, 10, 10, 100, 10000, 10000, 10000
// cycles); a calibration on demand (cal_done low from the request, the same code, at most 64
// cycles); gain4 toggled (cal_done low, g4 held until a calibration takes it); the check
// transfer: no cal_err on a settled front end, and a front end moving during calibration (an early
// rst_n) ends flagged or within 2.4 mV. The comparator model decides wrong on a latch while asleep.
// Prints one line per check, then "N passed, M failed".
`timescale 1ns/1ps

module tb_arclume_ctrl;
  localparam real TCLK = 100.0;

  logic clk = 1'b0, rst_n, start = 1'b0;   // rst_n starts unknown and falls at 0.1 ns
  logic cal = 1'b0, gain4 = 1'b0;
  logic [13:0] tint = 14'd100;
  logic rst_pix, sel, clamp, s1, s2, s3, latch, half, g4, cmp_en, cal_done, cal_sat, cal_err, cmp;
  logic [5:0] trim;
  integer pre_uv = 0, drift_uv = 0;
  integer passed = 0, failed = 0;

  always #(TCLK / 2) clk = ~clk;

  arclume_ctrl dut (.clk, .rst_n, .start, .cal, .gain4, .tint, .cmp, .rst_pix, .sel, .clamp, .s1, .s2,
                    .s3, .latch, .trim, .half, .g4, .cmp_en, .cal_done, .cal_sat, .cal_err);
  cmp_model model (.s2, .trim, .half, .latch, .cmp_en, .clamp, .s3, .pre_uv, .drift_uv, .cmp);

  task automatic check(input bit ok, input string what);
    if (ok) begin passed++; $display("PASS %s", what); end
    else    begin failed++; $display("FAIL %s", what); end
  endtask

  function automatic bit outputs_known();
    // an x or z on any bit makes the reduction x
    return (^{rst_pix, sel, clamp, s1, s2, s3, latch, trim, half, g4, cmp_en, cal_done, cal_sat, cal_err}) !== 1'bx;
  endfunction

  function automatic bit in_reset_state();
    return rst_pix === 1 && sel === 1 && clamp === 1 && s1 === 1 && s3 === 1 && s2 === 0 &&
           latch === 0 && trim === 6'd32 && half === 1 && g4 === 0 && cmp_en === 0 && cal_done === 0 &&
           cal_sat === 0 && cal_err === 0;
  endfunction

  function automatic bit in_idle_state(input logic [5:0] code);
    return rst_pix === 1 && sel === 1 && clamp === 1 && s1 === 0 && s3 === 0 && s2 === 1 &&
           latch === 0 && trim === code && half === 1 && cal_done === 1;
  endfunction

  // Times of the edges of the controls, kept by monitors.
  realtime t_release, t_done, t_clamp_off, t_s3_off, t_s1_off, t_s2_on, t_rst_off, t_rst_on, t_half_off;
  realtime t_clamp_off1, t_s3_off1, t_s1_off1, t_s2_on1;   // the first of each after the release
  integer asleep_latches = 0;           // latch pulses that rose while cmp_en was low
  integer cmp_en_wrong = 0, cal_edges = 0;  // calibration edges with cmp_en off its table, and all
  // the comparator stays awake through the 4 edges after cal_done's and sleeps at the 5th
  // (SLEEP_CYCLES), unless rst_n falls or a calibration begins again (cal_done falls) meanwhile; a
  // cal_done that rises with the comparator asleep (gain4 back to g4) ends no calibration
  integer sleep_wrong = 0, sleep_seen = 0;
  always @(posedge cal_done) begin : sleep_watch
    #0.5 if (cmp_en !== 1'b1) disable sleep_watch;   // cal_done back with gain4, not a calibration's end
    for (int k = 1; k <= 5; k++) begin
      @(posedge clk) #1;
      if (rst_n !== 1'b1 || cal_done !== 1'b1) disable sleep_watch;
      if (cmp_en !== ((k < 5) ? 1'b1 : 1'b0)) begin sleep_wrong++; $display("sleep_watch: edge %0d after cal_done, cmp_en %b, at %0t", k, cmp_en, $realtime); end
    end
    sleep_seen++;
  end
  integer latches = 0, rst_pix_drops = 0, sel_drops = 0, clamp_drops = 0, s3_drops = 0, s1_drops = 0, s2_rises = 0;
  always @(posedge cal_done) t_done = $realtime;
  realtime t_done_fall, t_en, t_g4, t_req;
  always @(negedge cal_done) t_done_fall = $realtime;
  always @(posedge cmp_en) t_en = $realtime;
  always @(posedge g4) t_g4 = $realtime;
  task automatic wait_rst_pix_rise();
    @(posedge rst_pix);
    #1;
  endtask
  always @(negedge clamp) begin t_clamp_off = $realtime; if (clamp_drops++ == 0) t_clamp_off1 = $realtime; end
  always @(negedge s3) begin t_s3_off = $realtime; if (s3_drops++ == 0) t_s3_off1 = $realtime; end
  always @(negedge s1) begin t_s1_off = $realtime; if (s1_drops++ == 0) t_s1_off1 = $realtime; end
  always @(posedge s2) begin t_s2_on = $realtime; if (s2_rises++ == 0) t_s2_on1 = $realtime; end
  always @(negedge rst_pix) begin t_rst_off = $realtime; rst_pix_drops++; end
  always @(posedge rst_pix) t_rst_on = $realtime;
  always @(negedge half) t_half_off = $realtime;
  always @(posedge latch) begin
    latches++;
    if (cmp_en !== 1'b1) asleep_latches++;
  end
  always @(negedge sel) sel_drops++;

  function automatic integer cycles(input realtime from, input realtime to);
    return $rtoi((to - from) / TCLK + 0.5);
  endfunction

  // One calibration from rst_n low: returns the code, the saturation flag and the cycles from the
  // release of rst_n to cal_done (rounded up to whole cycles).
  task automatic calibrate(input integer pre, output logic [5:0] code, output logic sat,
                           output integer ncyc, output bit done);
    rst_n = 1'b0;
    pre_uv = pre;
    #3000;                                    // rst_n low >= 3 us after the supplies are good
    @(posedge clk) #30;                       // release 30 ns after an edge
    latches = 0; rst_pix_drops = 0; sel_drops = 0; clamp_drops = 0; s3_drops = 0; s1_drops = 0; s2_rises = 0;
    rst_n = 1'b1;
    t_release = $realtime;
    done = 0;
    repeat (100) begin
      @(posedge clk) #1;
      cal_edges++;
      if (cal_done === 1) begin done = 1; break; end
      if (cmp_en !== 1'b1) cmp_en_wrong++;    // awake from edge 0 to the edge before cal_done
    end
    if (cmp_en !== 1'b1) cmp_en_wrong++;       // still awake at cal_done's edge (sleep_watch: 5 more)
    code = trim; sat = cal_sat;
    ncyc = $rtoi($ceil((t_done - t_release) / TCLK));
  endtask

  function automatic integer residual_uv(input integer pre, input logic [5:0] code);
    return pre - 2000 * (integer'(code) - 32);
  endfunction

  logic [5:0] code;
  logic sat;
  integer ncyc, worst_cycles, r, worst_res;
  bit done;
  realtime t_start;

  initial begin
    // --- reset state, before any clock edge and asynchronously -----------------------------
    #0.1 rst_n = 1'b0;
    #1;
    check(outputs_known(), "reset: no unknown output with rst_n low before the first clock edge");
    check(in_reset_state(), "reset: reset state with rst_n low");

    // --- known answers of the half-unit rounding -------------------------------------------
    begin : known
      static integer pres[5] = '{4900, -4900, 10900, 11100, -10900};
      static integer want[5] = '{34, 30, 37, 38, 27};
      worst_cycles = 0;
      foreach (pres[i]) begin
        calibrate(pres[i], code, sat, ncyc, done);
        if (ncyc > worst_cycles) worst_cycles = ncyc;
        check(done && code == want[i] && !sat,
              $sformatf("known answer: pre-trim %+0.1f mV -> code %0d (want %0d), residual %+0.1f mV",
                        pres[i] / 1000.0, code, want[i], residual_uv(pres[i], code) / 1000.0));
      end
    end

    // --- the calibration sequence (of the last run) ----------------------------------------
    check(rst_pix_drops == 0, "calibration: rst_pix stays closed throughout");
    check(sel_drops == 0, "calibration: sel stays 1 throughout");
    check(cycles(t_release, t_clamp_off1) == 19 && cycles(t_release, t_s3_off1) == 20 &&
          cycles(t_release, t_s1_off1) == 21 && cycles(t_release, t_s2_on1) == 22,
          $sformatf("calibration: clamp/S3/S1/S2 at cycles %0d/%0d/%0d/%0d after the first edge (want 18/19/20/21)",
                    cycles(t_release, t_clamp_off1) - 1, cycles(t_release, t_s3_off1) - 1,
                    cycles(t_release, t_s1_off1) - 1, cycles(t_release, t_s2_on1) - 1));
    check(cycles(t_release, t_clamp_off) == 49 && cycles(t_release, t_s3_off) == 53 &&
          cycles(t_release, t_s1_off) == 54 && cycles(t_release, t_s2_on) == 55 &&
          clamp_drops == 2 && s3_drops == 2 && s1_drops == 2 && s2_rises == 2,
          $sformatf("check transfer: clamp/S3/S1/S2 at cycles %0d/%0d/%0d/%0d (want 48/52/53/54: four times the search's clamp-to-S3)",
                    cycles(t_release, t_clamp_off) - 1, cycles(t_release, t_s3_off) - 1,
                    cycles(t_release, t_s1_off) - 1, cycles(t_release, t_s2_on) - 1));
    check(latches == 8, $sformatf("calibration: %0d latch pulses (want 6 of the search and 2 of the check)", latches));
    check(cal_err === 0, "calibration: no cal_err on a settled front end");
    check(in_idle_state(code), "calibration: idle state after cal_done (S2 holds, trim = code, half = 1)");

    // --- sweep across one step ---------------------------------------------------------------
    worst_res = 0;
    for (integer p = -1000; p <= 3000; p += 100) begin
      calibrate(p, code, sat, ncyc, done);
      if (ncyc > worst_cycles) worst_cycles = ncyc;
      r = residual_uv(p, code);
      if ((r < 0 ? -r : r) > worst_res) worst_res = (r < 0 ? -r : r);
      check(done && (r <= 1000 && r >= -1000) && cal_err === 0,
            $sformatf("sweep: pre-trim %+0.1f mV -> code %0d, residual %+0.1f mV", p / 1000.0, code, r / 1000.0));
    end
    $display("worst |residual| of the sweep = %0.1f mV", worst_res / 1000.0);

    // --- ends of the range ---------------------------------------------------------------------
    calibrate(70000, code, sat, ncyc, done);
    check(done && code == 63 && sat === 1, $sformatf("range: +70 mV -> code %0d, cal_sat %b (want 63, 1)", code, sat));
    calibrate(-70000, code, sat, ncyc, done);
    check(done && code == 0 && sat === 1, $sformatf("range: -70 mV -> code %0d, cal_sat %b (want 0, 1)", code, sat));
    calibrate(60000, code, sat, ncyc, done);
    check(done && code == 62 && sat === 0 && cal_err === 0, $sformatf("range: +60 mV -> code %0d, cal_sat %b, cal_err %b (want 62, 0, 0)", code, sat, cal_err));
    calibrate(-60000, code, sat, ncyc, done);
    check(done && code == 2 && sat === 0 && cal_err === 0, $sformatf("range: -60 mV -> code %0d, cal_sat %b, cal_err %b (want 2, 0, 0)", code, sat, cal_err));

    // --- a front end moving during calibration (rst_n released early) -----------------------------
    // drift_uv per cycle of clamp-to-S3: the search sees pre + drift, the check pre + 4 drift. A part
    // that ends unflagged must hold its settled offset within 2.4 mV (1 mV of rounding and up to
    // 1.33 mV of drift that the check's step of margin lets pass); from 1.4 mV a cycle on, every case
    // must be flagged.
    begin : moving
      static integer drifts[14] = '{300, -300, 600, -600, 1000, -1000, 1300, -1300, 1400, -1400,
                                    5000, -5000, 23500, -23500};
      integer flagged, unflagged_worst;
      foreach (drifts[i]) begin
        flagged = 0; unflagged_worst = 0;
        for (integer p = -9000; p <= 9000; p += 700) begin
          drift_uv = drifts[i];
          calibrate(p, code, sat, ncyc, done);
          r = residual_uv(p, code);
          if (!done) unflagged_worst = 999999;
          else if (cal_err === 1 || sat === 1) flagged++;
          else if ((r < 0 ? -r : r) > unflagged_worst) unflagged_worst = (r < 0 ? -r : r);
        end
        drift_uv = 0;
        check(unflagged_worst <= 2400 && ((drifts[i] < 1400 && drifts[i] > -1400) || flagged == 26),
              $sformatf("early reset: drift %+0.1f mV a cycle -> %0d of 26 flagged, worst unflagged |residual| %0.2f mV",
                        drifts[i] / 1000.0, flagged, unflagged_worst / 1000.0));
      end
    end
    check(worst_cycles <= 64 && worst_cycles > 0,
          $sformatf("cal_cycles = %0d (from the release of rst_n to cal_done, limit 64)", worst_cycles));

    // --- start during calibration: held, and its frame runs after cal_done --------------------
    fork
      calibrate(4900, code, sat, ncyc, done);
      begin
        #3500; @(posedge clk) #10 start = 1'b1;     // a start pulse during the search
        @(posedge clk) #10 start = 1'b0;
        repeat (20) @(posedge clk);
        #10 start = 1'b1; @(posedge clk) #10 start = 1'b0;   // and another: one request
      end
    join
    check(done && code == 34 && rst_pix_drops == 0,
          $sformatf("start during calibration does not disturb it (code %0d, want 34)", code));
    wait_rst_pix_rise();
    check(rst_pix_drops == 1 && cycles(t_done, t_rst_off) == 6 && cycles(t_done, t_s2_on) == 115,
          $sformatf("start during calibration: held, its frame from the edge after cal_done (pixel reset opens %0d cycles after cal_done, want 6; S2 %0d, want 115)",
                    cycles(t_done, t_rst_off), cycles(t_done, t_s2_on)));
    repeat (200) @(posedge clk);
    #10;
    check(rst_pix_drops == 1 && in_idle_state(code), "idle: one frame for the two start pulses, then the idle state holds");

    // --- a readout frame ------------------------------------------------------------------------
    @(posedge clk) #10 start = 1'b1;
    @(posedge clk) t_start = $realtime; #10 start = 1'b0;   // this edge sees start: frame cycle 0
    #1;
    check(rst_pix === 1 && clamp === 1 && s1 === 1 && s3 === 1 && s2 === 0 && cmp_en === 0 &&
          trim === 6'd32 && half === 1 && cal_done === 1, "frame: reset state at frame cycle 0, comparator asleep");
    rst_pix_drops = 0; latches = 0;
    // a second start pulse in the middle of the frame is held: the next frame from cycle 122
    repeat (50) @(posedge clk);
    #10 start = 1'b1; @(posedge clk) #10 start = 1'b0;
    wait_rst_pix_rise();
    check(cycles(t_start, t_rst_off) == 5, $sformatf("frame: pixel reset opens at cycle %0d (want 5)", cycles(t_start, t_rst_off)));
    check(cycles(t_start, t_clamp_off) == 12, $sformatf("frame: clamp opens at cycle %0d (want 12)", cycles(t_start, t_clamp_off)));
    check(cycles(t_clamp_off, t_s3_off) == 100, $sformatf("frame: integration of %0d cycles (want 100)", cycles(t_clamp_off, t_s3_off)));
    check(t_s3_off < t_s1_off && t_s1_off < t_s2_on && cycles(t_s3_off, t_s1_off) == 1 && cycles(t_s1_off, t_s2_on) == 1,
          $sformatf("frame: S3 (%0d) before S1 (%0d) before S2 (%0d)", cycles(t_start, t_s3_off),
                    cycles(t_start, t_s1_off), cycles(t_start, t_s2_on)));
    check(cycles(t_start, t_rst_on) == 115 && in_idle_state(code),
          $sformatf("frame: idle state from cycle %0d (want 115), trim = code %0d", cycles(t_start, t_rst_on), trim));
    repeat (15) @(posedge clk);
    #10;
    check(rst_pix_drops == 2 && cycles(t_start, t_rst_off) == 127 && latches == 0 && cmp_en === 0,
          $sformatf("frame: the second start pulse was held; the next frame began at cycle %0d (want 122: S2 + READ_CYCLES), no latch, comparator asleep",
                    cycles(t_start, t_rst_off) - 5));
    wait_rst_pix_rise();
    repeat (20) @(posedge clk);
    #10;
    check(in_idle_state(code) && rst_pix_drops == 2, "frame: two frames for two start pulses, then idle");

    // --- exposure: clamp opening to S3 opening, in cycles ----------------------------------------
    begin : exposure
      static integer tints[7] = '{0, 9, 10, 100, 10000, 10001, 16383};
      static integer want[7]  = '{10, 10, 10, 100, 10000, 10000, 10000};
      foreach (tints[i]) begin
        tint = tints[i][13:0];
        @(posedge clk) #10 start = 1'b1;
        @(posedge clk) t_start = $realtime; #10 start = 1'b0;
        repeat (3) @(posedge clk);
        tint = 14'd55;                             // read at frame cycle 0 only
        wait_rst_pix_rise();
        check(cycles(t_clamp_off, t_s3_off) == want[i] && cycles(t_start, t_clamp_off) == 12 &&
              cycles(t_start, t_s2_on) == want[i] + 14 && cycles(t_start, t_rst_on) == want[i] + 15,
              $sformatf("exposure: tint %0d -> clamp to S3 %0d cycles (want %0d), S2 at %0d, idle at %0d",
                        tints[i], cycles(t_clamp_off, t_s3_off), want[i], cycles(t_start, t_s2_on),
                        cycles(t_start, t_rst_on)));
        repeat (8) @(posedge clk);
      end
      tint = 14'd100;
    end

    // --- calibration on demand ----------------------------------------------------------------
    pre_uv = 11100;                                // the offset moved: +11.1 mV -> code 38
    rst_pix_drops = 0; latches = 0; clamp_drops = 0;
    @(posedge clk) #37 cal = 1'b1;
    t_req = $realtime;
    repeat (3) @(posedge clk);
    #10 cal = 1'b0;
    check(cal_done === 0 && cycles(t_req, t_done_fall) <= 3,
          $sformatf("cal on demand: cal_done falls %0d edges after the request (at most 3: the synchroniser)", cycles(t_req, t_done_fall)));
    wait (cal_done === 1'b1);
    #1;
    check(trim == 6'd38 && cal_sat === 0 && cal_err === 0 && rst_pix_drops == 0 && latches == 8 && clamp_drops == 2 &&
          cycles(t_en, t_done) == 62 && cycles(t_en, t_clamp_off) == 48 && cycles(t_en, t_s2_on) == 54,
          $sformatf("cal on demand: code %0d (want 38), %0d latches, cal_done %0d cycles after cycle 0 (want 62; at most 64), check transfer's S2 at %0d (want 54)",
                    trim, latches, cycles(t_en, t_done), cycles(t_en, t_s2_on)));
    @(posedge clk) #10;
    check(in_idle_state(6'd38), "cal on demand: idle with the new code");

    // a cal during a frame: held; the calibration from cycle 122, cal_done low from the request
    @(posedge clk) #10 start = 1'b1;
    @(posedge clk) t_start = $realtime; #10 start = 1'b0;
    repeat (40) @(posedge clk);
    pre_uv = 4900;
    #13 cal = 1'b1;
    repeat (3) @(posedge clk);
    #10 cal = 1'b0;
    check(cal_done === 0 && rst_pix === 0, "cal during a frame: cal_done low at once, the frame goes on");
    wait (cal_done === 1'b1);
    #1;
    check(trim == 6'd34 && cycles(t_start, t_en) == 122 && cycles(t_start, t_s2_on) == 122 + 54 &&
          cycles(t_s3_off, t_s1_off) == 1,
          $sformatf("cal during a frame: calibration from frame cycle %0d (want 122), code %0d (want 34)",
                    cycles(t_start, t_en), trim));

    // cal and start both during a frame: the calibration first, then the frame
    @(posedge clk) #10 start = 1'b1;
    @(posedge clk) t_start = $realtime; #10 start = 1'b0;
    repeat (40) @(posedge clk);
    #13 cal = 1'b1; start = 1'b1;
    repeat (3) @(posedge clk);
    #10 cal = 1'b0; start = 1'b0;
    wait_rst_pix_rise();                           // the first frame ends
    wait (cal_done === 1'b1);
    #1;
    check(cycles(t_start, t_en) == 122, $sformatf("cal and start in a frame: the calibration first, from cycle %0d (want 122)", cycles(t_start, t_en)));
    wait_rst_pix_rise();
    check(cycles(t_done, t_rst_off) == 6 && cycles(t_done, t_s2_on) == 115,
          $sformatf("cal and start in a frame: then the frame, from the edge after cal_done (%0d, want 1)", cycles(t_done, t_rst_off) - 5));

    // --- gain4 ------------------------------------------------------------------------------------
    repeat (5) @(posedge clk);
    #23 gain4 = 1'b1;
    t_req = $realtime;
    repeat (4) @(posedge clk);
    #10;
    check(cal_done === 0 && g4 === 0 && cycles(t_req, t_done_fall) <= 3,
          $sformatf("gain4 toggled in idle: cal_done falls after %0d edges (at most 3), g4 held at 0", cycles(t_req, t_done_fall)));
    @(posedge clk) #10 start = 1'b1;
    @(posedge clk) t_start = $realtime; #10 start = 1'b0;
    wait_rst_pix_rise();
    check(g4 === 0 && cal_done === 0 && cycles(t_start, t_s2_on) == 114, "gain4 toggled: a frame runs in the gain of the last calibration, cal_done stays low");
    #17 gain4 = 1'b0;
    repeat (4) @(posedge clk);
    #10;
    check(cal_done === 1 && g4 === 0, "gain4 back as g4: cal_done high again");
    #17 gain4 = 1'b1;
    repeat (5) @(posedge clk);
    #10 cal = 1'b1;
    repeat (3) @(posedge clk);
    #10 cal = 1'b0;
    wait (cal_done === 1'b1);
    #1;
    check(g4 === 1 && cycles(t_en, t_g4) == 2 && trim == 6'd34,
          $sformatf("gain4 and a calibration: g4 = 1 from calibration cycle %0d (want 2), cal_done with code %0d", cycles(t_en, t_g4), trim));
    // gain4 changed during a calibration, after its cycle 2: cal_done stays low at its end
    #10 cal = 1'b1;
    repeat (3) @(posedge clk);
    #10 cal = 1'b0;
    repeat (20) @(posedge clk);
    #10 gain4 = 1'b0;
    repeat (60) @(posedge clk);
    #10;
    check(cal_done === 0 && g4 === 1 && cmp_en === 0 && s2 === 1 && s3 === 0 && clamp === 1,
          "gain4 changed in a calibration: g4 keeps the gain the calibration took, cal_done stays low at its end");

    check(asleep_latches == 0 && model.asleep_latches == 0,
          $sformatf("comparator: %0d latch pulses while cmp_en was low (want 0)", asleep_latches));
    check(sleep_wrong == 0 && sleep_seen >= 3,
          $sformatf("comparator: asleep 5 edges after cal_done, awake before: %0d wrong in %0d calibrations", sleep_wrong, sleep_seen));
    check(cmp_en_wrong == 0 && cal_edges > 1000,
          $sformatf("comparator: cmp_en off its table at %0d of %0d calibration edges (high from edge 0, low from cal_done)", cmp_en_wrong, cal_edges));

    // --- asynchronous reset in the middle of a frame ---------------------------------------------
    @(posedge clk) #10 start = 1'b1; @(posedge clk) #10 start = 1'b0;
    repeat (30) @(posedge clk);
    #20 rst_n = 1'b0;
    #1;
    $display("after reset: rst_pix %b sel %b clamp %b s1 %b s2 %b s3 %b latch %b trim %0d half %b g4 %b cmp_en %b done %b sat %b err %b",
             rst_pix, sel, clamp, s1, s2, s3, latch, trim, half, g4, cmp_en, cal_done, cal_sat, cal_err);
    check(in_reset_state() && outputs_known(), "reset: asynchronous return to the reset state mid-frame, no clock edge");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // A bench that hangs is a failure too.
  initial begin
    #20_000_000;   // 20 ms
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end
endmodule

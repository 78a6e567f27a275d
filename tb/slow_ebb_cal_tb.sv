// Self-checking bench of slow_ebb_cal around the oscillator model, one case a run (+case=NAME, +range_1k=0|1)
`timescale 1ns/1ps

module slow_ebb_cal_tb;

  localparam real REF_HALF_NS = 500.0;
  localparam real REF_PERIOD_US = 1.0;
  localparam real LIMIT_NS = 40.0e6;
  localparam real TARGET_US = 100.0;
  localparam real TARGET_COUNT = 1600.0;
  localparam real WINDOW_PERIODS = 16.0;
  localparam real CALIBRATION_LIMIT_MS = 20.0;
  localparam real COUNT_TOLERANCE = 2.0;
  localparam real DONE_FALL_NS = 1.0;
  localparam real RESTART_NS = 5000.0;
  localparam real HOLD_PERIODS = 10.0;
  localparam real PERIOD_TOLERANCE = 0.01;
  localparam logic [5:0] MID_CODE = 6'd32;

  logic       ref_clk = 1'b0;
  logic       ref_run = 1'b0;
  logic       ready_lost = 1'b0;
  logic       en;
  logic       range_1k;
  logic       range_q;
  logic       cal;
  logic       osc_clk;
  logic       osc_ready;
  logic       cal_ready;
  logic       done;
  logic [5:0] trim;
  logic [9:0] bank;

  int    checks = 0;
  int    failures = 0;
  int    first_range;
  int    range_in_use;
  string case_name;
  string label;

  `include "slow_ebb_trim_map.svh"

  assign cal_ready = osc_ready & ~ready_lost;

  slow_ebb_osc osc (
    .en(en), .range_1k(range_1k), .bank(bank), .clk_out(osc_clk), .ready(osc_ready), .range_q(range_q)
  );

  slow_ebb_cal dut (
    .ref_clk(ref_clk), .en(en), .ready(cal_ready), .cal(cal), .osc_clk(osc_clk), .range_q(range_q),
    .done(done), .trim(trim), .bank(bank)
  );

  always begin
    #(REF_HALF_NS);
    if (ref_run) ref_clk = ~ref_clk;
  end

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Range in use: the latched one, whose set the model runs on
  function automatic real range_scale();
    return range_q === 1'b1 ? 10.0 : 1.0;
  endfunction

  function automatic logic [9:0] map_of(logic [5:0] code);
    return range_q ? trim_to_bank_1k(code) : trim_to_bank(code);
  endfunction

  function automatic string range_name(int range);
    if (range) return "1 kHz";
    return "10 kHz";
  endfunction

  // Result label of a case that starts in the 1 kHz range
  function automatic string in_range(string name);
    if (first_range) return {name, "_1k"};
    return name;
  endfunction

  // Expected results from the model's own equations. The logic counts every tenth reference
  // cycle in the 1 kHz range.
  function automatic real count_of(int code);
    return WINDOW_PERIODS * osc.period_us(map_of(6'(code))) / (REF_PERIOD_US * range_scale());
  endfunction

  function automatic int best_code();
    int best;
    best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(count_of(code) - TARGET_COUNT) < magnitude(count_of(best) - TARGET_COUNT)) best = code;
    return best;
  endfunction

  function automatic real error_pct(int code);
    return magnitude(TARGET_US * range_scale() / osc.period_us(map_of(6'(code))) - 1.0) * 100.0;
  endfunction

  function automatic real now_ms();
    return $realtime / 1.0e6;
  endfunction

  // Checks and results
  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %.4f ms: %s", label, now_ms(), what);
    end
  endtask

  task automatic check_reset_outputs(string when);
    check(done === 1'b0, $sformatf("%s: done is %b, expected 0", when, done));
    check(trim === MID_CODE, $sformatf("%s: trim is %b, expected 32", when, trim));
    check(range_q === 1'(range_in_use),
          $sformatf("%s: range_q is %b, expected the %s range", when, range_q, range_name(range_in_use)));
    check(bank === map_of(MID_CODE),
          $sformatf("%s: bank is %0d, expected %0d, the %s map of 32", when, bank, map_of(MID_CODE),
                    range_name(range_in_use)));
  endtask

  // Latch, map and model set all in the range the case expects
  task automatic check_range(string when);
    check(range_q === 1'(range_in_use) && osc.active == range_in_use,
          $sformatf("%s: range_q %b and the model's set %0d, expected the %s range", when, range_q,
                    osc.active, range_name(range_in_use)));
  endtask

  task automatic finish_run();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // Wait for done and judge the code and the time from start_ns
  task automatic judge_calibration(string title, real start_ns, real shortest_ms);
    int best;
    int code;
    real elapsed_ms;
    real limit_ms;
    bit code_ok;
    bit time_ok;

    @(posedge done);
    elapsed_ms = ($realtime - start_ns) / 1.0e6;
    #1;
    code = trim;
    best = best_code();
    limit_ms = CALIBRATION_LIMIT_MS * range_scale();
    code_ok = magnitude(count_of(code) - TARGET_COUNT) <= magnitude(count_of(best) - TARGET_COUNT) + COUNT_TOLERANCE;
    time_ok = elapsed_ms <= limit_ms && elapsed_ms >= shortest_ms;
    check(!$isunknown(trim), $sformatf("%s: trim is %b", title, trim));
    check_range(title);
    check(code_ok, $sformatf("%s: code %0d (count %.2f) against best %0d (count %.2f)",
                             title, code, count_of(code), best, count_of(best)));
    check(time_ok, $sformatf("%s: %.3f ms from request to done, expected %.3f to %.1f ms",
                             title, elapsed_ms, shortest_ms, limit_ms));
    check(bank === map_of(trim), $sformatf("%s: bank %0d is not the %s map of trim %0d", title, bank,
                                           range_name(range_in_use), trim));
    $display("result %s code %0d best %0d count %.2f best_count %.2f time_ms %.3f error_pct %.3f %s",
             title, code, best, count_of(code), count_of(best), elapsed_ms, error_pct(code),
             code_ok && time_ok ? "pass" : "fail");
  endtask

  // Six windows of 18 periods at the shortest period of the map
  function automatic real shortest_calibration_ms();
    return 6.0 * 18.0 * osc.period_us(map_of(6'd0)) / 1000.0;
  endfunction

  // Rd of the set in use
  task automatic scale_rd(real factor);
    int range;
    range = osc.active;
    osc.r_mohm[range][0] = osc.r_mohm[range][0] * factor;
    osc.r_mohm[range][1] = osc.r_mohm[range][1] * factor;
  endtask

  // Rd scaled so that the period meets the target at a fractional code, once the model runs
  task automatic place_target(real position);
    int low;
    real fraction;
    real delays_us;
    real rc_low;
    real rc_high;
    low = int'($floor(position));
    if (low < 0) low = 0;
    if (low > 62) low = 62;
    fraction = position - low;
    delays_us = 2.0 * osc.delay_us[osc.active];
    rc_low = osc.period_us(map_of(6'(low))) - delays_us;
    rc_high = osc.period_us(map_of(6'(low + 1))) - delays_us;
    scale_rd((TARGET_US * range_scale() - delays_us) / ((1.0 - fraction) * rc_low + fraction * rc_high));
  endtask

  task automatic hold_and_check(string title);
    logic [5:0] code;
    code = trim;
    #(HOLD_PERIODS * TARGET_US * range_scale() * 1.0e3);
    check(done === 1'b1 && trim === code,
          $sformatf("%s: done %b, trim %0d after holding, expected 1 and %0d", title, done, trim, code));
  endtask

  // Mean period over a few oscillator periods against an expected one
  task automatic check_period(string title, real expected_us);
    real start_ns;
    real period_us;
    @(posedge osc_clk);
    start_ns = $realtime;
    repeat (8) @(posedge osc_clk);
    period_us = ($realtime - start_ns) / 8.0 / 1.0e3;
    check(magnitude(period_us / expected_us - 1.0) <= PERIOD_TOLERANCE,
          $sformatf("%s: period %.3f us, expected %.3f us", title, period_us, expected_us));
  endtask

  // Stimulus changes a quarter period after a rising edge of ref_clk
  task automatic off_edge();
    @(posedge ref_clk);
    #(REF_HALF_NS / 2.0);
  endtask

  task automatic start_from_reset();
    ref_run = 1'b1;
    en <= 1'b1;
    @(posedge osc_ready);
    repeat (4) @(posedge ref_clk);
    #(REF_HALF_NS / 2.0);
  endtask

  task automatic calibrate(string title);
    real start_ns;
    cal = 1'b1;
    start_ns = $realtime;
    judge_calibration(title, start_ns, shortest_calibration_ms());
    off_edge();
    cal = 1'b0;
  endtask

  // A calibration that is running, with trim away from 32
  task automatic mid_calibration(string title);
    cal = 1'b1;
    #(7.0e6 * range_scale());
    off_edge();
    check(done === 1'b0 && trim !== MID_CODE,
          $sformatf("%s: no calibration running (done %b, trim %0d)", title, done, trim));
  endtask

  // Cases
  task automatic plain();
    start_from_reset();
    calibrate(label);
    hold_and_check(label);
  endtask

  task automatic at_position(real position);
    int best;
    start_from_reset();
    place_target(position);
    best = best_code();
    check(best == (position < 0.0 ? 0 : int'($floor(position + 0.5))),
          $sformatf("Rd scaled for code %.1f gives best code %0d", position, best));
    calibrate(label);
    hold_and_check(label);
  endtask

  task automatic again_after_done();
    real start_ns;
    start_from_reset();
    calibrate(in_range("first"));
    #(20.0e3);
    off_edge();

    // Rd drifts 3% between the two calibrations, so the code must move
    scale_rd(1.03);
    check(done === 1'b1, "done is low before the second request");
    cal = 1'b1;
    start_ns = $realtime;
    fork
      judge_calibration(in_range("second"), start_ns, shortest_calibration_ms());
      begin
        #(DONE_FALL_NS);
        check(done === 1'b0, $sformatf("done still high %.0f ns after the second request", DONE_FALL_NS));
      end
    join
    off_edge();
    cal = 1'b0;
    hold_and_check(in_range("second"));
  endtask

  task automatic again_during();
    real start_ns;
    start_from_reset();
    mid_calibration("first");
    cal = 1'b0;
    #(20.0e3);
    cal = 1'b1;
    start_ns = $realtime;
    fork
      judge_calibration(in_range("restarted"), start_ns, shortest_calibration_ms());
      begin
        #(RESTART_NS);
        check(done === 1'b0 && trim === MID_CODE,
              $sformatf("no restart from 32 %.0f ns after the second request (done %b, trim %0d)",
                        RESTART_NS, done, trim));
      end
    join
    off_edge();
    cal = 1'b0;
    hold_and_check(in_range("restarted"));
  endtask

  task automatic late_reference();
    real start_ns;
    en <= 1'b1;
    #(1.0e3);
    cal = 1'b1;
    #(200.0e3);
    check_reset_outputs("before ref_clk starts");
    ref_run = 1'b1;
    start_ns = $realtime;
    judge_calibration(label, start_ns, shortest_calibration_ms());
    off_edge();
    cal = 1'b0;
    hold_and_check(label);
  endtask

  task automatic lose_enable();
    start_from_reset();
    mid_calibration("en drop");
    en = 1'b0;
    #1;
    check_reset_outputs("1 ns after en fell mid-calibration");
    #(100.0e3);
    check_reset_outputs("100 us after en fell");

    // cal is still held, so the reset release brings a new rise
    en = 1'b1;
    judge_calibration(in_range("after en returned"), $realtime, shortest_calibration_ms());
    off_edge();
    cal = 1'b0;

    off_edge();
    en = 1'b0;
    #1;
    check_reset_outputs("1 ns after en fell with done high");
  endtask

  task automatic lose_ready();
    start_from_reset();
    mid_calibration("ready loss");
    ready_lost = 1'b1;
    #1;
    check_reset_outputs("1 ns after ready fell mid-calibration");
    #(50.0e3);
    check_reset_outputs("50 us after ready fell");
    ready_lost = 1'b0;
    judge_calibration(in_range("after ready returned"), $realtime, shortest_calibration_ms());
    off_edge();
    cal = 1'b0;

    off_edge();
    ready_lost = 1'b1;
    #1;
    check_reset_outputs("1 ns after ready fell with done high");
  endtask

  // Supply ramp with en tied high from time 0 and ref_clk stopped. With change_range, range_1k
  // flips before ready rises, and the level at ready must count.
  task automatic power_up(bit change_range);
    string title;
    title = label;
    en <= 1'b1;
    #(5.0e3);
    check_reset_outputs("5 us after en, ready low");
    if (change_range) begin
      range_1k = ~range_1k;
      range_in_use = 1 - range_in_use;
      #1;
      check_reset_outputs("range_1k changed with ready low");
    end
    #(5.0e3);
    check(osc_ready === 1'b0, "ready is already high 10 us after en");
    check_reset_outputs("ready low, ref_clk stopped");
    @(posedge osc_ready);
    #(100.0e3);
    check_reset_outputs("ready high, ref_clk stopped");
    check_range("ready high");
    ref_run = 1'b1;
    #(500.0e3);
    check_reset_outputs("500 us after ref_clk started, no request");
    off_edge();
    if (change_range) title = $sformatf("%s to the %s range", case_name, range_name(range_in_use));
    calibrate(title);
    hold_and_check(title);
  endtask

  // range_1k flipped during a calibration: no effect until the next enable, then the logic
  // calibrates in the new range
  task automatic change_while_running();
    real start_ns;
    real period_us;
    logic [9:0] held_bank;
    string old_title;
    string new_title;
    old_title = $sformatf("%s in the %s range", case_name, range_name(range_in_use));
    new_title = $sformatf("%s in the %s range", case_name, range_name(1 - range_in_use));

    start_from_reset();
    start_ns = $realtime;
    mid_calibration(old_title);
    range_1k = ~range_1k;
    #1;
    check_range("range_1k flipped during a calibration");
    judge_calibration(old_title, start_ns, shortest_calibration_ms());
    off_edge();
    cal = 1'b0;

    // held code: latch, map and period as before the flip
    held_bank = bank;
    period_us = osc.period_us(bank);
    check_period({old_title, ", code held after the flip"}, period_us);
    check_range("code held after the flip");
    check(bank === held_bank && bank === map_of(trim),
          $sformatf("bank %0d moved after the flip, expected %0d", bank, held_bank));
    hold_and_check(old_title);

    // next enable
    off_edge();
    en = 1'b0;
    range_in_use = 1 - range_in_use;
    #1;
    check_reset_outputs("1 ns after en fell");
    #(20.0e3);
    check_reset_outputs("20 us after en fell");
    start_from_reset();
    check_range("after en returned");
    calibrate(new_title);
    check_period({new_title, ", code held"}, osc.period_us(map_of(trim)));
    hold_and_check(new_title);
  endtask

  // Outside the interface: printed, never judged
  task automatic short_request();
    // the pulse spans a rising edge of ref_clk
    start_from_reset();
    @(posedge ref_clk);
    #(2.0 * REF_HALF_NS - 100.0);
    fork
      begin
        cal = 1'b1;
        #(200.0);
        cal = 1'b0;
      end
    join_none
    #(20.0e6 * range_scale());
    $display("result %s done %b trim %0d error_pct %.3f documented: %s", label, done, trim, error_pct(trim),
             done === 1'b1 ? "a calibration ran" : "no calibration ran");
  endtask

  task automatic stopped_reference();
    real stop_ms;
    real start_ns;
    int best;
    if (!$value$plusargs("stop_ms=%f", stop_ms)) $fatal(1, "slow_ebb_cal_tb: give +stop_ms=T");
    start_from_reset();
    cal = 1'b1;
    start_ns = $realtime;
    #(stop_ms * 1.0e6);
    ref_run = 1'b0;
    #(1.0e6);
    ref_run = 1'b1;
    @(posedge done);
    best = best_code();
    $display("result %s from %.2f ms code %0d best %0d error_pct %.3f best_error_pct %.3f time_ms %.3f documented",
             label, stop_ms, trim, best, error_pct(trim), error_pct(best), ($realtime - start_ns) / 1.0e6);
    off_edge();
    cal = 1'b0;
  endtask

  initial begin
    real position;
    real limit_ns;

    // Every case drives en from unknown at time 0, and the reset sees that as a falling edge.
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "slow_ebb_cal_tb: give +case=NAME");
    if (!$value$plusargs("range_1k=%d", first_range)) first_range = 0;
    if (first_range != 0 && first_range != 1)
      $fatal(1, "slow_ebb_cal_tb: range_1k is %0d, not 0 or 1", first_range);
    range_in_use = first_range;
    // Icarus loses a string chosen by ?:, hence the ifs in the string functions
    label = in_range(case_name);
    cal <= 1'b0;
    range_1k <= first_range[0];
    wait (osc.loaded);

    // ten times longer wherever the 1 kHz range can run
    limit_ns = osc.given[1] ? 10.0 * LIMIT_NS : LIMIT_NS;
    fork
      begin
        #(limit_ns);
        check(0, $sformatf("time limit of %.0f ms reached", limit_ns / 1.0e6));
        finish_run();
      end
    join_none

    // Icarus has no case statement on strings
    if (case_name == "ss_cold" || case_name == "tt" || case_name == "ff_hot") plain();
    else if ($sscanf(case_name, "target_%f", position) == 1) at_position(position);
    else if (case_name == "again_after_done") again_after_done();
    else if (case_name == "again_during") again_during();
    else if (case_name == "late_ref_clk") late_reference();
    else if (case_name == "en_drop") lose_enable();
    else if (case_name == "ready_drop") lose_ready();
    else if (case_name == "power_up") power_up(0);
    else if (case_name == "power_up_range_change") power_up(1);
    else if (case_name == "range_change") change_while_running();
    else if (case_name == "short_cal") short_request();
    else if (case_name == "ref_clk_stop") stopped_reference();
    else $fatal(1, "slow_ebb_cal_tb: unknown case %s", case_name);
    finish_run();
  end

endmodule

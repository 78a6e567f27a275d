// Model and calibration logic: one calibration, then the period at the held code
`timescale 1ns/1ps

module calibrate_tb;

  localparam real REF_HALF_NS = 500.0;

  localparam real DONE_LIMIT_NS = 40.0e6;
  localparam real TARGET_US = 100.0;

  logic       ref_clk = 1'b0;
  logic       ref_run = 1'b1;
  logic       en;
  logic       range_1k;
  logic       range_q;
  int         range_value;
  logic       cal;
  logic       osc_clk;
  logic       ready;
  logic       done;
  logic [5:0] trim;
  logic [9:0] bank;
  int         periods;
  real        scale;

  slow_ebb_osc osc (
    .en(en), .range_1k(range_1k), .bank(bank), .clk_out(osc_clk), .ready(ready), .range_q(range_q)
  );

  slow_ebb_cal dut (
    .ref_clk(ref_clk), .en(en), .ready(ready), .cal(cal), .osc_clk(osc_clk), .range_q(range_q),
    .done(done), .trim(trim), .bank(bank)
  );

  always begin
    #(REF_HALF_NS);
    if (ref_run) ref_clk = ~ref_clk;
  end

  initial begin
    real request_ns;
    real start_ns;
    real period_us;
    real error;

    if (!$value$plusargs("range_1k=%d", range_value)) range_value = 0;
    if (range_value != 0 && range_value != 1) $fatal(1, "calibrate_tb: range_1k is %0d, not 0 or 1", range_value);
    if (!$value$plusargs("periods=%d", periods)) periods = 64;
    if (periods < 1) $fatal(1, "calibrate_tb: periods must be at least 1");
    range_1k = range_value[0];
    // the 1 kHz range runs ten times slower
    scale = range_1k ? 10.0 : 1.0;
    en <= 1'b1;
    cal <= 1'b0;

    @(posedge ready);
    @(posedge ref_clk);
    #(REF_HALF_NS / 2.0);
    cal = 1'b1;
    request_ns = $realtime;

    fork : wait_done
      @(posedge done) disable wait_done;
      begin
        #(DONE_LIMIT_NS * scale);
        $fatal(1, "calibrate_tb: done did not rise within %.0f ms of the request", DONE_LIMIT_NS * scale / 1.0e6);
      end
    join
    $display("time_ms = %.4f", ($realtime - request_ns) / 1.0e6);
    #1;
    $display("code = %0d", trim);
    $display("bank = %0d", bank);

    // The host drops cal and stops the reference, and the code is held.
    @(posedge ref_clk);
    #(REF_HALF_NS / 2.0);
    cal = 1'b0;
    ref_run = 1'b0;

    fork
      begin
        #((periods + 4) * scale * 1.0e6);
        $fatal(1, "calibrate_tb: no period result after %.0f ms", (periods + 4) * scale);
      end
    join_none
    repeat (3) @(posedge osc_clk);
    start_ns = $realtime;
    repeat (periods) @(posedge osc_clk);
    period_us = ($realtime - start_ns) / periods / 1000.0;
    error = TARGET_US * scale / period_us - 1.0;
    $display("period_us = %.6f", period_us);
    $display("error_pct = %.6f", (error < 0.0 ? -error : error) * 100.0);
    if (done !== 1'b1 || bank !== (range_q ? dut.trim_to_bank_1k(trim) : dut.trim_to_bank(trim)))
      $fatal(1, "calibrate_tb: code not held (done %b)", done);
    $finish(0);
  end

endmodule

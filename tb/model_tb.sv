// Model alone at a held bank: mean period and halves
`timescale 1ns/1ps

module model_tb;

  logic       en;
  logic       range_1k;
  logic [9:0] bank;
  logic       clk_out;
  logic       ready;
  logic       range_q;
  int         range_value;
  int         bank_value;
  int         periods;

  slow_ebb_osc osc (.en(en), .range_1k(range_1k), .bank(bank), .clk_out(clk_out), .ready(ready), .range_q(range_q));

  initial begin
    real start_ns;
    real fall_start_ns;
    real rise_start_ns;
    real fall_total_ns;
    real rise_total_ns;

    if (!$value$plusargs("bank=%d", bank_value)) $fatal(1, "model_tb: give +bank=N");
    if (bank_value < 0 || bank_value >= 1 << $bits(bank))
      $fatal(1, "model_tb: bank %0d is outside 0 to %0d", bank_value, (1 << $bits(bank)) - 1);
    if (!$value$plusargs("range_1k=%d", range_value)) range_value = 0;
    if (range_value != 0 && range_value != 1) $fatal(1, "model_tb: range_1k is %0d, not 0 or 1", range_value);
    if (!$value$plusargs("periods=%d", periods)) periods = 64;
    if (periods < 1) $fatal(1, "model_tb: periods must be at least 1");
    bank = bank_value[$bits(bank)-1:0];
    range_1k = range_value[0];
    en <= 1'b1;

    // Every period is far below 1 ms (10 ms in the 1 kHz range), so this bounds a stuck model.
    fork
      begin
        #((periods + 4) * (range_1k ? 10.0e6 : 1.0e6));
        $fatal(1, "model_tb: no result after %0d periods' bound of simulated time", periods + 4);
      end
    join_none

    // two settling periods
    repeat (3) @(posedge clk_out);
    start_ns = $realtime;
    fall_total_ns = 0.0;
    rise_total_ns = 0.0;
    fall_start_ns = start_ns;
    repeat (periods) begin
      @(negedge clk_out);
      rise_start_ns = $realtime;
      fall_total_ns += rise_start_ns - fall_start_ns;
      @(posedge clk_out);
      fall_start_ns = $realtime;
      rise_total_ns += fall_start_ns - rise_start_ns;
    end

    $display("period_us = %.6f", ($realtime - start_ns) / periods / 1000.0);
    $display("fall_us = %.6f", fall_total_ns / periods / 1000.0);
    $display("rise_us = %.6f", rise_total_ns / periods / 1000.0);
    $finish(0);
  end

endmodule

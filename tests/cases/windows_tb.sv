// Ideal oscillator around the calibration logic: each window prints the reference cycles
// between the edge that clears the count and the edge that judges it, with the count judged
`timescale 1ns/1ps
module windows_tb;
  logic ref_clk = 1'b0;
  logic osc_clk = 1'b0;
  logic en;
  logic ready;
  logic cal;
  logic range_q;
  logic done;
  logic [5:0] trim;
  logic [9:0] bank;
  real period_us;
  int range_value;
  int edges = 0;
  int start_edge = -1;

  slow_ebb_cal dut (
    .ref_clk(ref_clk), .en(en), .ready(ready), .cal(cal), .osc_clk(osc_clk), .range_q(range_q),
    .done(done), .trim(trim), .bank(bank)
  );

  always #500 ref_clk = ~ref_clk;

  initial begin
    if (!$value$plusargs("period_us=%f", period_us)) $fatal(1, "give +period_us");
    if (!$value$plusargs("range_1k=%d", range_value)) $fatal(1, "give +range_1k");
    range_q <= range_value[0];
    en <= 1'b1;
    ready <= 1'b0;
    cal <= 1'b0;
    #2000 ready = 1'b1;
    #10000 cal = 1'b1;
    @(posedge done);
    $display("finished");
    $finish(0);
  end

  initial begin
    #3000.3;
    forever #(period_us * 500.0) osc_clk = ~osc_clk;
  end

  initial begin
    #(400.0e6);
    $fatal(1, "no done within 400 ms");
  end

  always @(posedge ref_clk) begin
    edges++;
    if (dut.busy && dut.osc_rise && dut.periods == 5'd1) start_edge = edges;
    if (dut.window_end) $display("window %0d %0d %0d", edges - start_edge, dut.measured, dut.above);
  end
endmodule

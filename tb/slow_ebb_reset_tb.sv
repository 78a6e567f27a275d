// Reset test of slow_ebb_cal: output bits that are X or Z after reset
`timescale 1ns/1ps

module slow_ebb_reset_tb;

  localparam int RUNS = 4;
  localparam real REF_HALF_NS = 500.0;
  localparam real OSC_HALF_NS = 50.0e3;

  // Run 0: en and ready low, reference running
  // Run 1: en low, ready high, reference running
  // Run 2: en high, ready low, reference running
  // Run 3: power-up with en tied high, ready late, reference stopped
  logic [RUNS-1:0] en;
  logic [RUNS-1:0] ready;
  logic [RUNS-1:0] ref_clk;
  logic [RUNS-1:0] cal;
  logic [RUNS-1:0] done;
  logic [5:0]      trim [RUNS];
  logic [9:0]      bank [RUNS];
  logic            running_clk = 1'b0;
  logic            osc_clk = 1'b0;
  int              unknown_outputs = 0;
  int              samples = 0;

  always #(REF_HALF_NS) running_clk = ~running_clk;
  always #(OSC_HALF_NS) osc_clk = ~osc_clk;

  assign ref_clk[2:0] = {3{running_clk}};
  assign ref_clk[3] = 1'b0;

  for (genvar run = 0; run < RUNS; run++) begin : runs
    slow_ebb_cal dut (
      .ref_clk(ref_clk[run]), .en(en[run]), .ready(ready[run]), .cal(cal[run]), .osc_clk(osc_clk),
      .done(done[run]), .trim(trim[run]), .bank(bank[run])
    );
  end

  task automatic sample(string when);
    int found;
    for (int run = 0; run < RUNS; run++) begin
      found = $countbits({done[run], trim[run], bank[run]}, 1'bx, 1'bz);
      samples++;
      unknown_outputs += found;
      if (found > 0)
        $display("run %0d, %s: done %b trim %b bank %b", run, when, done[run], trim[run], bank[run]);
    end
  endtask

  initial begin
    // Inputs leave unknown at time 0, nonblocking so that the reset sees the edge
    en <= 4'b1100;
    ready <= 4'b0010;
    cal <= 4'b0000;

    #(5.0e3);
    sample("5 us");

    // requests while held in reset
    cal = 4'b1111;
    #(20.0e3);
    cal = 4'b0000;
    #(20.0e3);
    cal = 4'b1111;
    #(60.0e3);
    sample("100 us, requests made in reset");

    // power-up run: ready rises late, reference still stopped
    ready[3] = 1'b1;
    #(100.0e3);
    sample("200 us, ready high, reference stopped");
    #(300.0e3);
    sample("500 us, held");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #(1.0e6);
    $fatal(1, "slow_ebb_reset_tb: time limit of 1 ms reached");
  end

endmodule

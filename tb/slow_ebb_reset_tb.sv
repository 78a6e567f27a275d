// Reset test of slow_ebb_cal: output bits that are X or Z after reset, and outputs off their reset values
`timescale 1ns/1ps

module slow_ebb_reset_tb;

  localparam int RUNS = 8;
  localparam int SEQUENCES = 4;
  localparam real REF_HALF_NS = 500.0;
  localparam real OSC_HALF_NS = 50.0e3;
  localparam logic [5:0] MID_CODE = 6'd32;

  // Runs 0 to 3 start in the 10 kHz range and runs 4 to 7 repeat them in the 1 kHz range.
  // Run 0: en and ready low, reference running
  // Run 1: en low, ready high, reference running
  // Run 2: en high, ready low, reference running
  // Run 3: power-up with en tied high, ready late, reference stopped
  logic [RUNS-1:0] en;
  logic [RUNS-1:0] ready;
  logic [RUNS-1:0] ref_clk;
  logic [RUNS-1:0] cal;
  logic [RUNS-1:0] range_q;
  logic [RUNS-1:0] done;
  logic [5:0]      trim [RUNS];
  logic [9:0]      bank [RUNS];
  logic            running_clk = 1'b0;
  logic            osc_clk = 1'b0;
  int              unknown_outputs = 0;
  int              wrong_outputs = 0;
  int              samples = 0;

  `include "slow_ebb_trim_map.svh"

  always #(REF_HALF_NS) running_clk = ~running_clk;
  always #(OSC_HALF_NS) osc_clk = ~osc_clk;

  for (genvar run = 0; run < RUNS; run++) begin : runs
    if (run % SEQUENCES == 3) begin : stopped
      assign ref_clk[run] = 1'b0;
    end else begin : running
      assign ref_clk[run] = running_clk;
    end

    slow_ebb_cal dut (
      .ref_clk(ref_clk[run]), .en(en[run]), .ready(ready[run]), .cal(cal[run]), .osc_clk(osc_clk),
      .range_q(range_q[run]), .done(done[run]), .trim(trim[run]), .bank(bank[run])
    );
  end

  function automatic logic [9:0] map_of_mid(logic range);
    return range ? trim_to_bank_1k(MID_CODE) : trim_to_bank(MID_CODE);
  endfunction

  task automatic sample(string when);
    int found;
    bit wrong;
    for (int run = 0; run < RUNS; run++) begin
      found = $countbits({done[run], trim[run], bank[run]}, 1'bx, 1'bz);
      wrong = done[run] !== 1'b0 || trim[run] !== MID_CODE || bank[run] !== map_of_mid(range_q[run]);
      samples++;
      unknown_outputs += found;
      wrong_outputs += wrong;
      if (found > 0 || wrong)
        $display("run %0d, %s: range_q %b done %b trim %b bank %b, expected done 0, trim 32, bank %b",
                 run, when, range_q[run], done[run], trim[run], bank[run], map_of_mid(range_q[run]));
    end
  endtask

  initial begin
    // Inputs leave unknown at time 0, nonblocking so that the reset sees the edge
    en <= 8'b1100_1100;
    ready <= 8'b0010_0010;
    cal <= 8'b0000_0000;
    range_q <= 8'b1111_0000;

    #(5.0e3);
    sample("5 us");

    // requests while held in reset
    cal = 8'b1111_1111;
    #(20.0e3);
    cal = 8'b0000_0000;
    #(20.0e3);
    cal = 8'b1111_1111;
    #(10.0e3);
    sample("50 us, requests made in reset");

    // The latch is transparent while the logic is held in reset, so range_q may move.
    range_q = ~range_q;
    #1;
    sample("range_q changed in reset");
    #(20.0e3);
    range_q = ~range_q;
    #(30.0e3);
    sample("100 us, range_q changed back");

    // power-up runs: ready rises late, reference still stopped, range_q held from here
    ready[3] = 1'b1;
    ready[7] = 1'b1;
    #(100.0e3);
    sample("200 us, ready high, reference stopped");

    // the other runs stay in reset
    range_q[2:0] = ~range_q[2:0];
    range_q[6:4] = ~range_q[6:4];
    #(300.0e3);
    sample("500 us, held");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wrong_outputs = %0d", wrong_outputs);
    $finish(0);
  end

  initial begin
    #(1.0e6);
    $fatal(1, "slow_ebb_reset_tb: time limit of 1 ms reached");
  end

endmodule

// Calibration of the slow-ebb oscillator against the 1 MHz reference. A rise of cal starts a
// successive-approximation search over trim, MSB first: each trial code settles for two
// oscillator periods, then the reference cycles over 16 periods are counted and the bit is
// cleared when the count is above 1600. One more window measures the neighbour of the result,
// the code nearer 1600 is kept and done rises. In the 1 kHz range (range_q high) trim goes
// through the second map and the count advances once every ten reference cycles, so the same
// target and counter serve both ranges.

`timescale 1ns/1ps

module slow_ebb_cal (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       ready,
  input  logic       cal,
  input  logic       osc_clk,
  input  logic       range_q,
  output logic       done,
  output logic [5:0] trim,
  output logic [9:0] bank
);

  `include "slow_ebb_trim_map.svh"

  if ($bits(trim_to_bank(6'd0)) != $bits(bank) || $bits(trim_to_bank_1k(6'd0)) != $bits(bank)) begin : map_width
    $error("slow_ebb_cal: a trim map and the bank port differ in width");
  end

  localparam logic [11:0] TARGET = 12'd1600;
  localparam logic [11:0] FULL_COUNT = 12'd4095;
  localparam logic [5:0]  MID_CODE = 6'd32;
  localparam logic [5:0]  TOP_BIT = 6'b100000;
  localparam logic [4:0]  SETTLE_PERIODS = 5'd2;
  localparam logic [4:0]  LAST_PERIOD = 5'd17;
  localparam logic [3:0]  LAST_TENTH = 4'd9;

  logic        enabled;
  logic [1:0]  reset_sync;
  logic        rst_n;
  logic [2:0]  osc_sync;
  logic [3:0]  cal_sync;
  logic        osc_rise;
  logic        start;

  logic        busy;
  logic        finished;
  logic [5:0]  probe;
  logic [4:0]  periods;
  logic [11:0] count;
  logic [3:0]  prescale;
  logic        tick;
  logic [11:0] low_distance;
  logic [11:0] high_distance;

  logic        window_end;
  logic [11:0] measured;
  logic        above;
  logic [11:0] distance;
  logic [5:0]  kept;

  // Reset: asserted at once, released on ref_clk
  assign enabled = en & ready;

  always_ff @(posedge ref_clk or negedge enabled) begin
    if (!enabled) reset_sync <= 2'b00;
    else          reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // Synchronisers
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      osc_sync <= '0;
      cal_sync <= '0;
    end else begin
      osc_sync <= {osc_sync[1:0], osc_clk};
      cal_sync <= {cal_sync[2:0], cal};
    end
  end

  assign osc_rise = osc_sync[1] & ~osc_sync[2];

  // cal must read high on two edges after reading low
  assign start = cal_sync[1] & cal_sync[2] & ~cal_sync[3];

  // Count enable
  // range_q is latched in the analog top and moves only while en or ready holds this logic in
  // reset, so it is used here without a synchroniser. The prescaler is cleared with the count
  // at the window start, so N reference cycles read as ceil(N/10) in the 1 kHz range, and a
  // count above 1600 means exactly N above 16000, the 10 kHz decision at ten times the count.
  assign tick = !range_q || prescale == LAST_TENTH;

  // Window result
  assign window_end = busy && osc_rise && periods == LAST_PERIOD;
  assign measured = count == FULL_COUNT ? count : count + 12'd1;
  assign above = measured > TARGET;
  assign distance = above ? measured - TARGET : TARGET - measured;
  assign kept = above ? trim & ~probe : trim;

  // Search
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      finished <= 1'b0;
      trim <= MID_CODE;
      probe <= '0;
      periods <= '0;
      count <= '0;
      prescale <= '0;
      low_distance <= '0;
      high_distance <= '0;
    end else if (start) begin
      // A rise during a calibration starts it again from the top bit.
      busy <= 1'b1;
      finished <= 1'b0;
      trim <= MID_CODE;
      probe <= TOP_BIT;
      periods <= '0;
      count <= '0;
      prescale <= '0;
    end else if (busy) begin
      if (osc_rise) periods <= periods + 5'd1;
      if (osc_rise && periods == SETTLE_PERIODS - 5'd1) begin
        count <= '0;
        prescale <= '0;
      end else begin
        prescale <= prescale == LAST_TENTH ? '0 : prescale + 4'd1;
        if (tick && count != FULL_COUNT) count <= count + 12'd1;
      end

      if (window_end) begin
        periods <= '0;
        if (probe != '0) begin
          if (!above) low_distance <= distance;
          if (!probe[0]) begin
            trim <= kept | (probe >> 1);
            probe <= probe >> 1;
          end else if (!above) begin
            // odd result: its own count is known, the code above it is not
            probe <= '0;
            if (trim == 6'd63) begin
              busy <= 1'b0;
              finished <= 1'b1;
            end else begin
              trim <= trim + 6'd1;
            end
          end else begin
            // even result: the code above was just measured
            probe <= '0;
            high_distance <= distance;
            if (kept == '0) begin
              // every bit cleared, so code 0 itself was never measured
              trim <= '0;
            end else begin
              busy <= 1'b0;
              finished <= 1'b1;
              if (distance >= low_distance) trim <= kept;
            end
          end
        end else begin
          // neighbour window: code 0 below a measured 1, or the code above an odd result
          busy <= 1'b0;
          finished <= 1'b1;
          if (trim == '0) begin
            if (high_distance < distance) trim <= 6'd1;
          end else begin
            if (distance >= low_distance) trim <= trim - 6'd1;
          end
        end
      end
    end
  end

  // A new request pulls done low before the synchroniser has seen it, so the host never
  // takes the done of the last calibration for this one.
  assign done = finished & ~(cal & ~cal_sync[3]);

  assign bank = range_q ? trim_to_bank_1k(trim) : trim_to_bank(trim);

endmodule

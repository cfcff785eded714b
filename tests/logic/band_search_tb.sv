// Band search of et_seq with the monitor's early reading given for each band.
// +early=N holds one bit for each band (bit b is the reading in band b); the
// bench prints the bands that the sequencer tried and the band it closes in.
`timescale 1ns / 1ps

module band_search_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] pattern;
  logic       early;

  wire  [1:0] band;
  wire  [3:0] state;
  wire        start, preset, pump_en, bias_en, lock, cal_fail, armed, clear_ref_lost;
  wire  [7:0] loss_count;

  et_seq dut (
    .clk(clk), .rst_n(rst_n),
    .enable(1'b1), .standby(1'b0), .standby_first(1'b0), .auto_relock(1'b1),
    .override(1'b0), .override_band(2'd0),
    .lock_count(4'd8), .wake_lock_count(4'd4), .unlock_count(4'd4),
    .early(early), .inwin(1'b0), .harmonic(1'b0), .ref_ok(1'b1), .ref_lost(1'b0),
    .band(band), .start(start), .preset(preset), .pump_en(pump_en), .bias_en(bias_en),
    .lock(lock), .cal_fail(cal_fail), .armed(armed), .clear_ref_lost(clear_ref_lost),
    .state(state), .loss_count(loss_count)
  );

  // The monitor reads the band that the line runs in now.
  assign early = pattern[band];

  always #8 clk = !clk;

  logic [1:0] last = 2'bxx;

  // A trial's band is the band held while the sequencer is in the search.
  always @(posedge clk) begin
    if (state == 4'd2 && band !== last) begin
      $display("tried %0d", band);
      last = band;
    end
  end

  initial begin
    if (!$value$plusargs("early=%d", pattern)) $fatal(1, "no +early=N");
    #20 rst_n = 1'b1;
    wait (state == 4'd3);
    @(negedge clk);
    $display("closed %0d", band);
    $finish;
  end

  initial begin
    #20000 $fatal(1, "no close within 20 us");
  end

endmodule

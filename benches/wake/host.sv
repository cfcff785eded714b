// Wake bench host: an APB master that takes et_ctrl through a lock, a reference pause, standby and wake.
`timescale 1ps/1ps

module wake_host (
  // clk_logic, pclk, early, inwin, harmonic, ref_ok, band1, band0
  input  logic [7:0] sense,
  // band1, band0, start, preset, pump_en, bias_en, lock, cal_fail, standby, done
  output logic [9:0] drive
);

  localparam int HELD_PCLK    = 1;     // locked before the standby request
  localparam int PARK_PCLK    = 1;     // parked with bias_en low, two logic cycles and more, before the wake's write
  localparam int LOCK_PCLK    = 600;   // lock or relock given up after 6 us
  localparam int WAKE_LOGIC   = 9;     // 64 reference cycles judged after the wake lock, and one logic cycle

  logic clk_logic, pclk, early, inwin, harmonic, ref_ok;
  logic [1:0] override_band;
  assign {clk_logic, pclk, early, inwin, harmonic, ref_ok, override_band} = sense;

  `include "apb_host.svh"

  logic done;
  assign drive = {band, start, preset, pump_en, bias_en, lock, cal_fail, control[1], done};

  task automatic wait_lock(input logic level);
    int count;
    count = 0;
    while (lock !== level && count < LOCK_PCLK) begin
      @(posedge pclk);
      count++;
    end
  endtask

  // SEQUENCE
  initial begin
    done = 1'b0;
    bus_reset();
    write(CTRL, ENABLE | AUTO_RELOCK | OVERRIDE | {override_band, 4'h0});
    wait_lock(1'b1);

    // reference pause, from the deck
    wait_lock(1'b0);
    wait_lock(1'b1);

    // standby from that lock
    // The request's write and crossing keep the pump on past the 16 cycles
    // judged after this lock.
    repeat (HELD_PCLK) @(posedge pclk);
    write(CTRL, control | STANDBY);
    while (bias_en !== 1'b0) @(posedge pclk);
    repeat (PARK_PCLK) @(posedge pclk);
    write(CTRL, control & ~STANDBY);
    wait_lock(1'b1);

    repeat (WAKE_LOGIC) @(posedge clk_logic);
    done <= 1'b1;
  end

endmodule

// Cold-start bench host: an APB master that enables et_ctrl with a full band search and waits for lock.
`timescale 1ps/1ps

module coldstart_host (
  // clk_logic, pclk, early, inwin, harmonic, ref_ok
  input  logic [5:0] sense,
  // band1, band0, start, preset, pump_en, bias_en, lock, cal_fail, done
  output logic [8:0] drive
);

  localparam int LOCK_PCLK   = 200;   // lock given up after 2 us
  localparam int JUDGE_LOGIC = 9;     // 64 reference cycles judged after the lock, and one logic cycle

  logic clk_logic, pclk, early, inwin, harmonic, ref_ok;
  assign {clk_logic, pclk, early, inwin, harmonic, ref_ok} = sense;

  `include "apb_host.svh"

  logic done;
  assign drive = {band, start, preset, pump_en, bias_en, lock, cal_fail, done};

  // SEQUENCE
  // CONFIG keeps its reset values. The run ends at the lock flag's judged
  // cycles, or at cal_fail, or when the lock is given up.
  initial begin
    int count;
    done = 1'b0;
    bus_reset();
    write(CTRL, ENABLE | AUTO_RELOCK);
    count = 0;
    while (lock !== 1'b1 && cal_fail !== 1'b1 && count < LOCK_PCLK) begin
      @(posedge pclk);
      count++;
    end
    if (lock === 1'b1) repeat (JUDGE_LOGIC) @(posedge clk_logic);
    done <= 1'b1;
  end

endmodule

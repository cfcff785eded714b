// Cold-start bench host: an APB master that enables et_ctrl with a full band search and waits for lock.
`timescale 1ps/1ps

module coldstart_host (
  // clk_logic, pclk, early, inwin, harmonic, ref_ok
  input  logic [5:0] sense,
  // band1, band0, start, preset, pump_en, bias_en, lock, cal_fail, done
  output logic [8:0] drive
);

  localparam logic [3:0]  CTRL = 4'h0;
  localparam logic [31:0] ENABLE = 32'h1, AUTO_RELOCK = 32'h4;

  localparam int LOCK_PCLK  = 200;   // lock given up after 2 us
  localparam int JUDGE_LOGIC = 9;    // 64 reference cycles judged after the lock, and one logic cycle

  logic clk_logic, pclk, early, inwin, harmonic, ref_ok;
  assign {clk_logic, pclk, early, inwin, harmonic, ref_ok} = sense;

  logic rst_n, presetn, psel, penable, pwrite;
  logic [3:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;
  logic [1:0]  band;
  logic        start, preset, pump_en, bias_en, lock, cal_fail, done;

  et_ctrl dut (
    .clk_logic, .rst_n, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .pslverr, .early, .inwin, .harmonic, .ref_ok,
    .band, .start, .preset, .pump_en, .bias_en, .lock, .cal_fail
  );

  assign drive = {band, start, preset, pump_en, bias_en, lock, cal_fail, done};

  // APB WRITE, NO WAIT STATES
  task automatic write(input logic [3:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  // SEQUENCE
  // CONFIG keeps its reset values. The run ends at the lock flag's judged
  // cycles, or at cal_fail, or when the lock is given up.
  initial begin
    int count;
    rst_n   = 1'b0;
    presetn = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 4'h0;
    pwdata  = 32'h0;
    done    = 1'b0;
    repeat (2) @(posedge pclk);
    rst_n   <= 1'b1;
    presetn <= 1'b1;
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

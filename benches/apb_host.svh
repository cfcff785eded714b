// et_ctrl with its APB3 master, included inside a bench host module that has unpacked its sense inputs.

  localparam logic [3:0]  CTRL = 4'h0;
  localparam logic [31:0] ENABLE = 32'h1, STANDBY = 32'h2, AUTO_RELOCK = 32'h4, OVERRIDE = 32'h8;

  logic rst_n, presetn, psel, penable, pwrite;
  logic [3:0]  paddr;
  logic [31:0] pwdata, prdata, control;   // control: the last value written to CTRL
  logic        pready, pslverr;
  logic [1:0]  band;
  logic        start, preset, pump_en, bias_en, lock, cal_fail;

  et_ctrl dut (
    .clk_logic, .rst_n, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .pslverr, .early, .inwin, .harmonic, .ref_ok,
    .band, .start, .preset, .pump_en, .bias_en, .lock, .cal_fail
  );

  // RESET, THEN RELEASE ON THE SECOND PCLK EDGE
  task automatic bus_reset();
    rst_n   = 1'b0;
    presetn = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 4'h0;
    pwdata  = 32'h0;
    control = 32'h0;
    repeat (2) @(posedge pclk);
    rst_n   <= 1'b1;
    presetn <= 1'b1;
  endtask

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
    if (address == CTRL) control <= data;
  endtask

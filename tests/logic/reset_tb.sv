// Reset test of et_ctrl: every output must be known once both resets are released.
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_logic = 1'b0;
  logic        rst_n = 1'b1;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = 4'h0;
  logic [31:0] pwdata = 32'd0;
  logic        early = 1'b0;
  logic        inwin = 1'b0;
  logic        harmonic = 1'b0;
  logic        ref_ok = 1'b1;

  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire  [1:0]  band;
  wire         start, preset, pump_en, bias_en, lock, cal_fail;

  integer unknowns = 0;
  integer checks = 0;

  et_ctrl dut (.*);

  always #8 clk_logic = !clk_logic;   // 62.5 MHz
  always #10 pclk = !pclk;            // 50 MHz

  // COUNT UNKNOWN OUTPUT BITS
  task automatic check(input string when);
    logic [41:0] outputs;
    outputs = {prdata, pready, pslverr, band, start, preset, pump_en, bias_en, lock, cal_fail};
    checks = checks + 1;
    for (int i = 0; i < 42; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknowns = unknowns + 1;
        $display("unknown output bit %0d %s", i, when);
      end
    end
  endtask

  // Resets fall before the first clock edge, so no flop takes a value from
  // its logic while its reset is still unknown.
  initial begin
    #1;
    rst_n   = 1'b0;
    presetn = 1'b0;
    repeat (4) @(posedge clk_logic);
    @(negedge pclk);
    rst_n   = 1'b1;
    presetn = 1'b1;

    // right after release and a few cycles on
    #1 check("at release");
    repeat (3) @(posedge clk_logic);
    #1 check("three logic cycles after release");

    // a read of every register must be known too
    @(negedge pclk);
    psel = 1'b1;
    for (int address = 0; address < 16; address += 4) begin
      paddr = address[3:0];
      #1 check($sformatf("reading address %0d", address));
      @(negedge pclk);
    end
    psel = 1'b0;
    repeat (8) @(posedge clk_logic);
    #1 check("eleven logic cycles after release");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

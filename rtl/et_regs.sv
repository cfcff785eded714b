// APB3 register block of the DLL controller, on the bus clock.
module et_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CTRL
  output logic        enable,
  output logic        standby,
  output logic        auto_relock,
  output logic        override,
  output logic [1:0]  override_band,

  // CONFIG
  output logic [3:0]  lock_count,
  output logic [3:0]  wake_lock_count,
  output logic [3:0]  unlock_count,

  // STATUS, already on pclk
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        ref_ok,
  input  logic [3:0]  state,
  input  logic [1:0]  band,
  input  logic [7:0]  loss_count
);

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] CONFIG = 4'h8;

  logic access, mapped, write_ctrl, write_config;
  logic [31:0] ctrl_word, status_word, config_word;

  assign access       = psel && penable;
  assign mapped       = (paddr == CTRL) || (paddr == STATUS) || (paddr == CONFIG);
  assign write_ctrl   = access && pwrite && (paddr == CTRL);
  assign write_config = access && pwrite && (paddr == CONFIG);

  // WRITABLE FIELDS
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable          <= 1'b0;
      standby         <= 1'b0;
      auto_relock     <= 1'b1;
      override        <= 1'b0;
      override_band   <= 2'd0;
      lock_count      <= 4'd4;
      wake_lock_count <= 4'd2;
      unlock_count    <= 4'd4;
    end else begin
      if (write_ctrl) begin
        enable        <= pwdata[0];
        standby       <= pwdata[1];
        auto_relock   <= pwdata[2];
        override      <= pwdata[3];
        override_band <= pwdata[5:4];
      end
      if (write_config) begin
        lock_count      <= pwdata[3:0];
        wake_lock_count <= pwdata[7:4];
        unlock_count    <= pwdata[11:8];
      end
    end
  end

  // READ DATA
  assign ctrl_word   = {26'd0, override_band, override, auto_relock, standby, enable};
  assign status_word = {8'd0, loss_count, 6'd0, band, state, 1'b0, ref_ok, cal_fail, lock};
  assign config_word = {20'd0, unlock_count, wake_lock_count, lock_count};

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      case (paddr)
        CTRL:    prdata = ctrl_word;
        STATUS:  prdata = status_word;
        CONFIG:  prdata = config_word;
        default: prdata = 32'd0;
      endcase
    end
  end

  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && paddr == STATUS));

endmodule

// Logic top of the DLL: sequencer on clk_logic, registers on pclk, and their crossings.
module et_ctrl (
  input  logic        clk_logic,
  input  logic        rst_n,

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

  input  logic        early,
  input  logic        inwin,
  input  logic        harmonic,
  input  logic        ref_ok,

  output logic [1:0]  band,
  output logic        start,
  output logic        preset,
  output logic        pump_en,
  output logic        bias_en,

  output logic        lock,
  output logic        cal_fail
);

  logic logic_rst_n, bus_rst_n;

  // pclk fields
  logic       enable, standby, auto_relock, override;
  logic [1:0] override_band;
  logic [3:0] lock_count, wake_lock_count, unlock_count;

  // the same fields on clk_logic
  logic       enable_l, standby_l, standby_first_l, auto_relock_l, override_l;
  logic [1:0] override_band_l;
  logic [3:0] lock_count_l, wake_lock_count_l, unlock_count_l;

  // analog status on clk_logic
  logic early_l, inwin_l, harmonic_l, ref_ok_l, ref_lost_l;

  // sequencer
  logic [1:0] seq_band;
  logic       seq_start, seq_pump_en, seq_lock, seq_cal_fail;
  logic       armed, clear_ref_lost;
  logic [3:0] seq_state;
  logic [7:0] loss_count;
  logic [7:0] loss_gray;

  // status on pclk
  logic       lock_p, cal_fail_p, ref_ok_p;
  logic [3:0] state_p;
  logic [1:0] band_p;
  logic [7:0] loss_gray_p, loss_count_p;

  logic       ref_lost;
  logic       ref_lost_set_n;

  // RESETS
  et_reset_sync logic_reset (.clk(clk_logic), .rst_n(rst_n),   .rst_n_sync(logic_rst_n));
  et_reset_sync bus_reset   (.clk(pclk),      .rst_n(presetn), .rst_n_sync(bus_rst_n));

  // REGISTERS
  et_regs regs (
    .pclk, .presetn(bus_rst_n), .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .pslverr,
    .enable, .standby, .auto_relock, .override, .override_band,
    .lock_count, .wake_lock_count, .unlock_count,
    .lock(lock_p), .cal_fail(cal_fail_p), .ref_ok(ref_ok_p), .state(state_p),
    .band(band_p), .loss_count(loss_count_p)
  );

  // FIELDS INTO CLK_LOGIC
  // Every field is quasi-static: software changes it while the sequencer is not using it.
  et_sync #(.WIDTH(17), .RESET_VALUE(17'b0100_0010_0100_00_0_1_0)) fields_sync (
    .clk(clk_logic), .rst_n(logic_rst_n),
    .d({unlock_count, wake_lock_count, lock_count, override_band, override, auto_relock, enable}),
    .first(),
    .q({unlock_count_l, wake_lock_count_l, lock_count_l, override_band_l, override_l,
        auto_relock_l, enable_l})
  );

  et_sync standby_sync (
    .clk(clk_logic), .rst_n(logic_rst_n), .d(standby), .first(standby_first_l), .q(standby_l)
  );

  // ANALOG STATUS INTO CLK_LOGIC
  et_sync #(.WIDTH(5)) status_sync (
    .clk(clk_logic), .rst_n(logic_rst_n),
    .d({early, inwin, harmonic, ref_ok, ref_lost}),
    .first(),
    .q({early_l, inwin_l, harmonic_l, ref_ok_l, ref_lost_l})
  );

  // SEQUENCER
  et_seq sequencer (
    .clk(clk_logic), .rst_n(logic_rst_n),
    .enable(enable_l), .standby(standby_l), .standby_first(standby_first_l),
    .auto_relock(auto_relock_l), .override(override_l), .override_band(override_band_l),
    .lock_count(lock_count_l), .wake_lock_count(wake_lock_count_l), .unlock_count(unlock_count_l),
    .early(early_l), .inwin(inwin_l), .harmonic(harmonic_l), .ref_ok(ref_ok_l), .ref_lost(ref_lost_l),
    .band(seq_band), .start(seq_start), .preset, .pump_en(seq_pump_en), .bias_en,
    .lock(seq_lock), .cal_fail(seq_cal_fail), .armed, .clear_ref_lost,
    .state(seq_state), .loss_count
  );

  // REFERENCE LOSS LATCH
  // ref_ok low sets this flop without a clock, because clk_logic stops with the
  // reference. armed changes only while ref_ok is high, so the set input cannot glitch.
  assign ref_lost_set_n = logic_rst_n && (ref_ok || !armed);

  always_ff @(posedge clk_logic or negedge ref_lost_set_n) begin
    if (!ref_lost_set_n) ref_lost <= 1'b1;
    else if (clear_ref_lost) ref_lost <= 1'b0;
  end

  // ANALOG CONTROLS
  assign band     = seq_band;
  assign start    = seq_start && !ref_lost;
  assign pump_en  = seq_pump_en && !ref_lost;
  assign lock     = seq_lock && !ref_lost;
  assign cal_fail = seq_cal_fail;

  // STATUS INTO PCLK
  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) loss_gray <= 8'd0;
    else loss_gray <= loss_count ^ (loss_count >> 1);
  end

  et_sync #(.WIDTH(17)) status_bus_sync (
    .clk(pclk), .rst_n(bus_rst_n),
    .d({lock, cal_fail, ref_ok, seq_state, seq_band, loss_gray}),
    .first(),
    .q({lock_p, cal_fail_p, ref_ok_p, state_p, band_p, loss_gray_p})
  );

  always_comb begin
    for (int i = 0; i < 8; i++) loss_count_p[i] = ^(loss_gray_p >> i);
  end

endmodule

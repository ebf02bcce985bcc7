// Midrune control logic
module midrune_ctrl (
  input  logic       REF,
  input  logic       RST_N,
  input  logic       STANDBY,
  input  logic [3:0] REG_ADDR,
  input  logic [7:0] REG_WDATA,
  input  logic       REG_WE,
  input  logic       REG_RE,
  input  logic       CMP,
  input  logic       DIV,

  output logic [7:0] REG_RDATA,
  output logic       LOCK,
  output logic       CAL_FAIL,
  output logic [3:0] BANK,
  output logic [3:0] DAC,
  output logic       DAC_EN,
  output logic       DAC_DRIVE,
  output logic [2:0] ICP,
  output logic       CP_EN,
  output logic       CP_HIZ,
  output logic       PFD_RSTN,
  output logic       VCO_EN,
  output logic       DIV_RSTN,
  output logic       BIAS_EN,
  output logic [6:0] TRK,
  output logic       TRK_BYPASS
);

  logic        rst_n;
  logic        standby_req, cmp;
  logic [11:0] rise_total, fall_total;

  logic        en, en_write, standby_bit, bank_ovr, dac_ovr, track_en, icp_ovr;
  logic [3:0]  bank_reg, dac_reg;
  logic [2:0]  icp_reg;
  logic        window_long;
  logic [3:0]  fail_threshold, lock_windows;

  logic        bank_load, dac_load, icp_load, count_load, lol_set;
  logic [3:0]  bank_value, dac_value, state_code;
  logic [2:0]  icp_value;
  logic [11:0] count_value;
  logic        cal_done, in_standby;

  logic        trk_ovr, trk_written, trk_holding, trk_limit_set;
  logic [6:0]  trk_override;
  logic [7:0]  trk_windows;
  logic [3:0]  track_code;
  logic        acquiring, asleep, waking, calibrating, window_end, search_start, bias_entry;

  // Assert reset at once, release it on REF
  midrune_sync #(.WIDTH(1)) reset_sync (.clk(REF), .rst_n(RST_N), .d(1'b1), .q(rst_n));

  // Synchronise the asynchronous inputs
  midrune_sync #(.WIDTH(2)) input_sync (
    .clk(REF), .rst_n(rst_n), .d({STANDBY | standby_bit, CMP}), .q({standby_req, cmp})
  );

  midrune_edge_count edges (
    .ref_clk(REF), .ref_rst_n(rst_n), .div(DIV), .rst_n_raw(RST_N),
    .rise_total(rise_total), .fall_total(fall_total)
  );

  midrune_regs regs (
    .clk(REF), .rst_n(rst_n),
    .addr(REG_ADDR), .wdata(REG_WDATA), .we(REG_WE), .re(REG_RE), .rdata(REG_RDATA),
    .en(en), .standby_bit(standby_bit), .bank_ovr(bank_ovr), .dac_ovr(dac_ovr),
    .track_en(track_en), .icp_ovr(icp_ovr), .bank_reg(bank_reg), .dac_reg(dac_reg),
    .icp_reg(icp_reg), .window_long(window_long), .fail_threshold(fail_threshold),
    .lock_windows(lock_windows), .en_write(en_write),
    .trk_ovr(trk_ovr), .trk_override(trk_override), .trk_written(trk_written), .trk_windows(trk_windows),
    .bank_load(bank_load), .bank_value(bank_value), .dac_load(dac_load), .dac_value(dac_value),
    .icp_load(icp_load), .icp_value(icp_value), .count_load(count_load), .count_value(count_value),
    .lol_set(lol_set), .lock(LOCK), .cal_fail(CAL_FAIL), .cal_done(cal_done),
    .in_standby(in_standby), .state(state_code),
    .trk(TRK), .trk_limit_set(trk_limit_set)
  );

  midrune_seq seq (
    .clk(REF), .rst_n(rst_n),
    .en(en), .en_write(en_write), .standby_req(standby_req), .cmp(cmp),
    .rise_total(rise_total), .fall_total(fall_total),
    .bank_ovr(bank_ovr), .dac_ovr(dac_ovr), .track_en(track_en), .icp_ovr(icp_ovr),
    .bank_reg(bank_reg), .dac_reg(dac_reg), .icp_reg(icp_reg), .window_long(window_long),
    .fail_threshold(fail_threshold), .lock_windows(lock_windows), .trk_holding(trk_holding),
    .bank_load(bank_load), .bank_value(bank_value), .dac_load(dac_load), .dac_value(dac_value),
    .icp_load(icp_load), .icp_value(icp_value), .count_load(count_load), .count_value(count_value),
    .lol_set(lol_set), .lock(LOCK), .cal_fail(CAL_FAIL), .cal_done(cal_done),
    .in_standby(in_standby), .state_code(state_code),
    .track_code(track_code), .acquiring(acquiring), .asleep(asleep), .waking(waking),
    .calibrating(calibrating), .window_end(window_end), .search_start(search_start),
    .bias_entry(bias_entry),
    .bank(BANK), .dac(DAC), .icp(ICP), .bias_en(BIAS_EN), .vco_en(VCO_EN), .cp_en(CP_EN),
    .dac_en(DAC_EN), .div_rstn(DIV_RSTN), .dac_drive(DAC_DRIVE), .cp_hiz(CP_HIZ),
    .pfd_rstn(PFD_RSTN)
  );

  midrune_track track (
    .clk(REF), .rst_n(rst_n),
    .acquiring(acquiring), .asleep(asleep), .waking(waking), .calibrating(calibrating), .lock(LOCK),
    .track_en(track_en),
    .window_end(window_end), .search_start(search_start), .bias_entry(bias_entry),
    .track_code(track_code),
    .trk_ovr(trk_ovr), .trk_override(trk_override), .trk_written(trk_written), .trk_windows(trk_windows),
    .trk(TRK), .trk_bypass(TRK_BYPASS), .holding(trk_holding), .limit_set(trk_limit_set)
  );

endmodule

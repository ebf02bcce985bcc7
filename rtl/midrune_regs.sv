// Midrune register block
module midrune_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  input  logic        re,
  output logic [7:0]  rdata,

  output logic        en,
  output logic        standby_bit,
  output logic        bank_ovr,
  output logic        dac_ovr,
  output logic        track_en,
  output logic        icp_ovr,
  output logic [3:0]  bank_reg,
  output logic [3:0]  dac_reg,
  output logic [2:0]  icp_reg,
  output logic        window_long,
  output logic [3:0]  fail_threshold,
  output logic [3:0]  lock_windows,
  output logic        en_write,
  output logic        trk_ovr,
  output logic [6:0]  trk_override,
  output logic        trk_written,
  output logic [7:0]  trk_windows,

  input  logic        bank_load,
  input  logic [3:0]  bank_value,
  input  logic        dac_load,
  input  logic [3:0]  dac_value,
  input  logic        icp_load,
  input  logic [2:0]  icp_value,
  input  logic        count_load,
  input  logic [11:0] count_value,
  input  logic        lol_set,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        cal_done,
  input  logic        in_standby,
  input  logic [3:0]  state,
  input  logic [6:0]  trk,
  input  logic        trk_limit_set
);

  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, BANK = 4'd2, DAC = 4'd3, ICP = 4'd4,
                         SEARCH = 4'd5, LOCKCFG = 4'd6, COUNT_LOW = 4'd7, COUNT_HIGH = 4'd8,
                         STATE = 4'd9, TRK = 4'd10, TRKCFG = 4'd11;

  // Space tracker steps by at least 0.69 of trk_dac's slowest time constant (70 us). Closer
  // steps pile up in the RC beyond the 5 MHz dead band, and the tracker limit-cycles.
  localparam logic [7:0] TRKCFG_LEAST = 8'd96;

  logic [11:0] count;
  logic [3:0]  count_high_shadow;
  logic        valid;
  logic        lol, reg_err, trk_limit;

  // Check the write against the map
  always_comb
    case (addr)
      CTRL:    valid = !wdata[7];
      STATUS:  valid = 1'b1;
      BANK:    valid = wdata[7:4] == 4'h0;
      DAC:     valid = wdata[7:4] == 4'h0;
      ICP:     valid = wdata[7:3] == 5'h00;
      SEARCH:  valid = wdata[7:5] == 3'b000;
      LOCKCFG: valid = wdata != 8'd0 && wdata <= 8'd15;
      TRK:     valid = !wdata[7];
      TRKCFG:  valid = wdata >= TRKCFG_LEAST;
      default: valid = 1'b0;
    endcase

  assign en_write = we && valid && addr == CTRL && wdata[0];

  // Control fields
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {trk_ovr, icp_ovr, track_en, dac_ovr, bank_ovr, standby_bit, en} <= 7'b0010001;
      window_long    <= 1'b0;
      fail_threshold <= 4'd6;
      lock_windows   <= 4'd4;
      trk_override   <= 7'd64;
      trk_windows    <= 8'd128;
    end else if (we && valid) begin
      if (addr == CTRL)    {trk_ovr, icp_ovr, track_en, dac_ovr, bank_ovr, standby_bit, en} <= wdata[6:0];
      if (addr == SEARCH)  {fail_threshold, window_long} <= wdata[4:0];
      if (addr == LOCKCFG) lock_windows <= wdata[3:0];
      if (addr == TRK)     trk_override <= wdata[6:0];
      if (addr == TRKCFG)  trk_windows <= wdata;
    end

  // Tell the tracker that the override value was written
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trk_written <= 1'b0;
    else        trk_written <= we && valid && addr == TRK;

  // Codes, written by the bus or by the sequencer, the sequencer first
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bank_reg <= 4'd8;
      dac_reg  <= 4'd8;
      icp_reg  <= 3'd4;
      count    <= '0;
    end else begin
      if (bank_load)                       bank_reg <= bank_value;
      else if (we && valid && addr == BANK) bank_reg <= wdata[3:0];
      if (dac_load)                        dac_reg <= dac_value;
      else if (we && valid && addr == DAC)  dac_reg <= wdata[3:0];
      if (icp_load)                        icp_reg <= icp_value;
      else if (we && valid && addr == ICP)  icp_reg <= wdata[2:0];
      if (count_load)                      count <= count_value;
    end

  // Capture the high nibble on a COUNT_LOW read
  // COUNT_HIGH returns this copy, so a count that ends between the two reads cannot tear the
  // pair. A count loaded on the read edge itself lands after the capture, as after the low byte.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                       count_high_shadow <= 4'h0;
    else if (re && addr == COUNT_LOW) count_high_shadow <= count[11:8];

  // Sticky status bits, set ahead of clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lol       <= 1'b0;
      reg_err   <= 1'b0;
      trk_limit <= 1'b0;
    end else begin
      if (lol_set)                               lol <= 1'b1;
      else if (we && addr == STATUS && wdata[1]) lol <= 1'b0;
      if (we && !valid)                          reg_err <= 1'b1;
      else if (we && addr == STATUS && wdata[5]) reg_err <= 1'b0;
      if (trk_limit_set)                         trk_limit <= 1'b1;
      else if (we && addr == STATUS && wdata[6]) trk_limit <= 1'b0;
    end

  // Read mux
  always_comb
    case (addr)
      CTRL:       rdata = {1'b0, trk_ovr, icp_ovr, track_en, dac_ovr, bank_ovr, standby_bit, en};
      STATUS:     rdata = {1'b0, trk_limit, reg_err, in_standby, cal_done, cal_fail, lol, lock};
      BANK:       rdata = {4'h0, bank_reg};
      DAC:        rdata = {4'h0, dac_reg};
      ICP:        rdata = {5'h00, icp_reg};
      SEARCH:     rdata = {3'b000, fail_threshold, window_long};
      LOCKCFG:    rdata = {4'h0, lock_windows};
      COUNT_LOW:  rdata = count[7:0];
      COUNT_HIGH: rdata = {4'h0, count_high_shadow};
      STATE:      rdata = {4'h0, state};
      TRK:        rdata = {1'b0, trk};
      TRKCFG:     rdata = trk_windows;
      default:    rdata = 8'h00;
    endcase

endmodule

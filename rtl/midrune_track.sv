// Midrune drift tracker
module midrune_track (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       acquiring,
  input  logic       asleep,
  input  logic       waking,
  input  logic       calibrating,
  input  logic       lock,
  input  logic       track_en,
  input  logic       window_end,
  input  logic       search_start,
  input  logic       bias_entry,
  input  logic [3:0] track_code,

  input  logic       trk_ovr,
  input  logic [6:0] trk_override,
  input  logic       trk_written,
  input  logic [7:0] trk_windows,

  output logic [6:0] trk,
  output logic       trk_bypass,
  output logic       holding,
  output logic       limit_set
);

  localparam logic [6:0] MID_CODE    = 7'd64;
  localparam logic [6:0] TOP_CODE    = 7'd127;
  localparam logic [7:0] HOLD_CYCLES = 8'd250;
  localparam logic [3:0] UPPER_TAP   = 4'd8;
  localparam logic [3:0] LOWER_TAP   = 4'd7;

  logic [7:0] hold;
  logic       hold_bypass;
  logic       override_seen;
  logic       load_pending;

  logic [3:0] code_low, code_high;
  logic       window_whole;
  logic [7:0] streak;
  logic       streak_above;

  // Find jumps of the code
  // An override written in standby or during a count waits until the state allows it, so that no
  // count sees the tank move. With TRK_OVR set, a search start leaves TRK at the register's value.
  logic       load_request, override_jump, search_jump, jump, hold_start;
  logic [6:0] jump_code;

  always_comb begin
    load_request  = trk_ovr && (trk_written || !override_seen || load_pending);
    override_jump = load_request && !asleep && !calibrating && trk_override != trk;
    search_jump   = search_start && !trk_ovr && trk != MID_CODE;
    jump          = override_jump || search_jump;
    jump_code     = override_jump ? trk_override : MID_CODE;
    hold_start    = jump || bias_entry;
  end

  // Judge the window
  // The tracker also sits out a bypass hold, because VCTRL is still following the jump.
  logic       active;
  logic [3:0] low_seen, high_seen;
  logic       above, below;
  logic [7:0] count_next;

  always_comb begin
    active     = acquiring && lock && track_en && !trk_ovr && !holding;
    low_seen   = track_code < code_low ? track_code : code_low;
    high_seen  = track_code > code_high ? track_code : code_high;
    above      = low_seen >= UPPER_TAP;
    below      = high_seen <= LOWER_TAP;
    count_next = streak != 8'd0 && streak_above == above ? streak + 8'd1 : 8'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trk           <= MID_CODE;
      trk_bypass    <= 1'b1;
      hold          <= HOLD_CYCLES - 8'd1;
      hold_bypass   <= 1'b1;
      override_seen <= 1'b0;
      load_pending  <= 1'b0;
      code_low      <= 4'd15;
      code_high     <= 4'd0;
      window_whole  <= 1'b0;
      streak        <= '0;
      streak_above  <= 1'b0;
      limit_set     <= 1'b0;
    end else begin
      limit_set     <= 1'b0;
      override_seen <= trk_ovr;
      load_pending  <= load_request && (asleep || calibrating);

      // Count windows on one side of taps 7 and 8
      if (!active) begin
        code_low     <= 4'd15;
        code_high    <= 4'd0;
        window_whole <= 1'b0;
        streak       <= '0;
      end else if (window_end) begin
        code_low     <= 4'd15;
        code_high    <= 4'd0;
        window_whole <= 1'b1;
        if (window_whole) begin
          if (!above && !below) begin
            streak <= '0;
          end else if (count_next >= trk_windows) begin
            streak <= '0;
            if (above) begin
              if (trk == TOP_CODE) limit_set <= 1'b1;
              else                 trk <= trk + 7'd1;
            end else begin
              if (trk == 7'd0) limit_set <= 1'b1;
              else             trk <= trk - 7'd1;
            end
          end else begin
            streak       <= count_next;
            streak_above <= above;
          end
        end
      end else begin
        code_low  <= low_seen;
        code_high <= high_seen;
      end

      // Close the bypass on a jump or a cold start and hold it
      // A hold cut short by standby is reloaded and runs in full from the wake. With the bypass
      // open in standby VTRK only crawls through the slow RC, so the rest of the old hold would
      // leave most of the jump still in flight. The reload is one count above a jump's, because
      // the bypass then closes on the first count instead of with the load.
      // A cold start closes the bypass on its bias entry even with TRK unchanged, because VCO_EN,
      // 64 cycles later, pulls VTRK down through the varactor much as a jump would.
      if (jump) trk <= jump_code;

      if (hold_start) begin
        hold <= HOLD_CYCLES - 8'd1;
      end else if (asleep) begin
        if (holding) hold <= HOLD_CYCLES;
      end else if (hold != 8'd0) begin
        hold <= hold - 8'd1;
      end
      hold_bypass <= hold_start || (hold != 8'd0 && !asleep);

      // Close the bypass through the wake as well
      // VCO_EN pulls the tank's wells down and couples about 0.1 V off VTRK, which the filter alone
      // takes some 60 us to restore. The wake's bypass is not a hold, so it neither pauses the
      // tracker nor is reloaded by standby during the wake.
      trk_bypass <= hold_start || ((hold != 8'd0 || waking) && !asleep);
    end

  assign holding = hold != 8'd0 || hold_bypass;

endmodule

// Midrune sequencer
module midrune_seq (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        en,
  input  logic        en_write,
  input  logic        standby_req,
  input  logic        cmp,
  input  logic [11:0] rise_total,
  input  logic [11:0] fall_total,

  input  logic        bank_ovr,
  input  logic        dac_ovr,
  input  logic        track_en,
  input  logic        icp_ovr,
  input  logic [3:0]  bank_reg,
  input  logic [3:0]  dac_reg,
  input  logic [2:0]  icp_reg,
  input  logic        window_long,
  input  logic [3:0]  fail_threshold,
  input  logic [3:0]  lock_windows,
  input  logic        trk_holding,

  output logic        bank_load,
  output logic [3:0]  bank_value,
  output logic        dac_load,
  output logic [3:0]  dac_value,
  output logic        icp_load,
  output logic [2:0]  icp_value,
  output logic        count_load,
  output logic [11:0] count_value,
  output logic        lol_set,
  output logic        lock,
  output logic        cal_fail,
  output logic        cal_done,
  output logic        in_standby,
  output logic [3:0]  state_code,

  output logic [3:0]  track_code,
  output logic        acquiring,
  output logic        asleep,
  output logic        waking,
  output logic        calibrating,
  output logic        window_end,
  output logic        search_start,
  output logic        bias_entry,

  output logic [3:0]  bank,
  output logic [3:0]  dac,
  output logic [2:0]  icp,
  output logic        bias_en,
  output logic        vco_en,
  output logic        cp_en,
  output logic        dac_en,
  output logic        div_rstn,
  output logic        dac_drive,
  output logic        cp_hiz,
  output logic        pfd_rstn
);

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    PRECHARGE = 4'd2,
    SEARCH    = 4'd3,
    GAIN      = 4'd4,
    PRESET    = 4'd5,
    ACQUIRE   = 4'd6,
    FAIL      = 4'd7,
    SLEEP     = 4'd8,
    STANDBY   = 4'd9,
    WAKE      = 4'd10
  } state_t;

  localparam logic [11:0] BIAS_CYCLES      = 12'd64;
  localparam logic [11:0] PRECHARGE_CYCLES = 12'd40;
  localparam logic [5:0]  SEARCH_SETTLE    = 6'd8;
  localparam logic [5:0]  GAIN_SETTLE      = 6'd63;
  localparam logic [10:0] GAIN_LENGTH      = 11'd1024;
  localparam logic [3:0]  MID_CODE         = 4'd8;
  localparam logic [3:0]  GAIN_LOW_TAP     = 4'd3;
  localparam logic [3:0]  GAIN_HIGH_TAP    = 4'd12;
  localparam logic [5:0]  WINDOW_CYCLES    = 6'd63;

  // Wake counts from the first WAKE cycle so that div8 is released on the 48th
  // REF edge after STANDBY falls: two synchroniser edges, one state edge and the
  // output register come ahead of it.
  localparam logic [11:0] WAKE_CYCLES = 12'd44;

  // Healthy count differences lie near 17 to 42 over every corner and supply
  localparam logic signed [12:0] GAIN_LEAST = 13'sd12;
  localparam logic signed [12:0] GAIN_MOST  = 13'sd48;

  // Pump code from the count difference between taps 12 and 3. Entry i is the
  // least difference for code i, code 0 in the lowest bits. The table is one flat
  // vector because Icarus takes no array parameter.
  localparam int STEP_BITS = 13;
  localparam logic [7*STEP_BITS-1:0] GAIN_STEPS = {13'd17, 13'd19, 13'd22, 13'd24, 13'd28, 13'd33, 13'd41};

  state_t      state;
  logic [11:0] timer;

  // Search and calibration settings, taken when a search starts
  logic        window_used;
  logic [3:0]  threshold_used;
  logic        bank_ovr_used;
  logic        icp_ovr_used;

  // SAR search
  logic [3:0]  code;
  logic [3:0]  trial_bit;
  logic        band0;
  logic [11:0] count_below;
  logic [11:0] count_above;
  logic        have_above;

  // Gain calibration
  logic        gain_high;
  logic        gain_ready;
  logic [11:0] count_low;

  // Codes in use
  logic [3:0]  bank_code;
  logic [2:0]  icp_code;

  // Lock detector and tracking
  logic [5:0]  window_timer;
  logic [11:0] window_first;
  logic [3:0]  streak;
  logic [2:0]  track_timer;

  // Counted windows
  logic        measure_enable;
  logic        measure_start;
  logic        measure_done;
  logic [11:0] measure_count;
  logic [5:0]  measure_settle;
  logic [10:0] measure_length;

  // Registered pins, the negedge ones copied from their posedge stage
  logic        dac_drive_early;
  logic        release_early;

  logic powered, counting, driving;

  // Enter bias, from off or from a standby with no calibration to wake into
  // The tracker starts its bypass hold on the edge that enters bias, so that every cold start,
  // reset included, runs the same hold before its first count.
  assign bias_entry = en && !standby_req && (state == OFF || (state == STANDBY && !cal_done));

  assign measure_enable = state == SEARCH || state == GAIN;
  assign powered  = state == PRECHARGE || state == SEARCH || state == GAIN || state == PRESET
                    || state == ACQUIRE || state == FAIL || state == WAKE;
  assign counting = state == SEARCH || state == GAIN || state == ACQUIRE || state == FAIL;
  assign driving  = powered && state != ACQUIRE;
  assign measure_settle = state == GAIN ? GAIN_SETTLE : SEARCH_SETTLE;
  assign measure_length = state == GAIN ? GAIN_LENGTH : (window_used ? 11'd512 : 11'd256);

  midrune_window window (
    .clk(clk), .rst_n(rst_n), .enable(measure_enable), .start(measure_start),
    .settle(measure_settle), .length(measure_length), .total(rise_total + fall_total),
    .done(measure_done), .count(measure_count)
  );

  // Search decision
  logic [11:0] target, limit;
  logic [3:0]  trial, code_kept, chosen;
  logic [11:0] error_below, error_above, error_chosen;
  logic        keep;

  always_comb begin
    target       = window_used ? 12'd1024 : 12'd512;
    limit        = window_used ? {7'd0, threshold_used, 1'b0} : {8'd0, threshold_used};
    trial        = code | trial_bit;
    keep         = measure_count <= target;
    code_kept    = keep ? trial : code;
    error_below  = count_below > target ? count_below - target : target - count_below;
    error_above  = count_above > target ? count_above - target : target - count_above;
    if (have_above && error_above < error_below) begin
      chosen       = code + 4'd1;
      error_chosen = error_above;
    end else begin
      chosen       = code;
      error_chosen = error_below;
    end
  end

  // Hold the choice for a cycle, so that the error subtractors and the enables of the state and
  // codes are not one path at the slow corner. The choice is taken once timer reads 1.
  logic [3:0]  chosen_held;
  logic [11:0] error_chosen_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      chosen_held       <= '0;
      error_chosen_held <= '0;
    end else begin
      chosen_held       <= chosen;
      error_chosen_held <= error_chosen;
    end

  // Pump code from the measured gain
  // The difference is held for a cycle for the same reason, and the gain decision follows the
  // end of the second count by one cycle.
  logic signed [12:0] gain_difference;
  logic [2:0]         icp_chosen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gain_difference <= '0;
    else        gain_difference <= $signed({1'b0, measure_count}) - $signed({1'b0, count_low});

  always_comb begin
    icp_chosen = 3'd7;
    for (int i = 6; i >= 0; i--)
      if (gain_difference >= $signed(GAIN_STEPS[i*STEP_BITS +: STEP_BITS])) icp_chosen = 3'(i);
  end

  // Lock window result
  logic [11:0] window_count;
  logic        window_exact;
  logic        code_inside;
  logic [3:0]  track_next;

  always_comb begin
    window_count = fall_total - window_first;
    window_exact = window_count == 12'd64;
    code_inside  = track_code != 4'd0 && track_code != 4'd15;
    if (cmp && track_code != 4'd15)       track_next = track_code + 4'd1;
    else if (!cmp && track_code != 4'd0)  track_next = track_code - 4'd1;
    else                                  track_next = track_code;
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= OFF;
      timer          <= '0;
      window_used    <= 1'b0;
      threshold_used <= 4'd6;
      bank_ovr_used  <= 1'b0;
      icp_ovr_used   <= 1'b0;
      code           <= '0;
      trial_bit      <= 4'b1000;
      band0          <= 1'b0;
      count_below    <= '0;
      count_above    <= '0;
      have_above     <= 1'b0;
      gain_high      <= 1'b0;
      gain_ready     <= 1'b0;
      count_low      <= '0;
      bank_code      <= MID_CODE;
      track_code     <= MID_CODE;
      icp_code       <= 3'd4;
      window_timer   <= '0;
      window_first   <= '0;
      streak         <= '0;
      track_timer    <= '0;
      measure_start  <= 1'b0;
      search_start   <= 1'b0;
      lock           <= 1'b0;
      cal_fail       <= 1'b0;
      cal_done       <= 1'b0;
      lol_set        <= 1'b0;
      bank_load      <= 1'b0;
      bank_value     <= '0;
      icp_load       <= 1'b0;
      icp_value      <= '0;
      count_load     <= 1'b0;
      count_value    <= '0;
    end else begin
      measure_start <= 1'b0;
      search_start  <= 1'b0;
      lol_set       <= 1'b0;
      bank_load     <= 1'b0;
      icp_load      <= 1'b0;
      count_load    <= measure_done;
      count_value   <= measure_count;
      gain_ready    <= state == GAIN && measure_done && gain_high;
      timer         <= timer + 12'd1;

      lock          <= 1'b0;

      if (!en) begin
        state    <= OFF;
        cal_done <= 1'b0;
      end else if (standby_req && state != SLEEP && state != STANDBY) begin
        state <= SLEEP;
      end else begin
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= '0;
          end

          BIAS:
            if (timer == BIAS_CYCLES - 12'd1) begin
              state          <= PRECHARGE;
              timer          <= '0;
              window_used    <= window_long;
              threshold_used <= fail_threshold;
              bank_ovr_used  <= bank_ovr;
              icp_ovr_used   <= icp_ovr;
              cal_done       <= 1'b0;
              cal_fail       <= 1'b0;
              search_start   <= !bank_ovr;
              if (bank_ovr) bank_code <= bank_reg;
            end

          // Count only once the tracking DAC's bypass hold is over. The path with both overrides
          // counts nothing and keeps its fixed length.
          PRECHARGE:
            if (timer >= PRECHARGE_CYCLES - 12'd1 && (!trk_holding || (bank_ovr_used && icp_ovr_used))) begin
              timer <= '0;
              if (!bank_ovr_used) begin
                state         <= SEARCH;
                code          <= '0;
                trial_bit     <= 4'b1000;
                band0         <= 1'b0;
                have_above    <= 1'b0;
                measure_start <= 1'b1;
              end else if (!icp_ovr_used) begin
                state         <= GAIN;
                gain_high     <= 1'b0;
                measure_start <= 1'b1;
              end else begin
                state      <= PRESET;
                cal_done   <= 1'b1;
                icp_code   <= icp_reg;
                track_code <= dac_ovr ? dac_reg : MID_CODE;
              end
            end

          SEARCH:
            if (measure_done) begin
              if (band0) begin
                count_below <= measure_count;
                band0       <= 1'b0;
                timer       <= '0;
              end else begin
                code <= code_kept;
                if (keep) count_below <= measure_count;
                else      {have_above, count_above} <= {1'b1, measure_count};
                if (trial_bit != 4'b0001) begin
                  trial_bit     <= trial_bit >> 1;
                  measure_start <= 1'b1;
                end else if (code_kept == 4'd0) begin
                  band0         <= 1'b1;
                  trial_bit     <= 4'b0000;
                  measure_start <= 1'b1;
                end else begin
                  trial_bit <= 4'b0000;
                  timer     <= '0;
                end
              end
            end else if (trial_bit == 4'b0000 && !band0 && !measure_start && timer == 12'd1) begin
              // Choose between the final code and the next band up
              if (error_chosen_held > limit) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                bank_code  <= chosen_held;
                bank_load  <= 1'b1;
                bank_value <= chosen_held;
                timer      <= '0;
                if (!icp_ovr_used) begin
                  state         <= GAIN;
                  gain_high     <= 1'b0;
                  measure_start <= 1'b1;
                end else begin
                  state      <= PRESET;
                  cal_done   <= 1'b1;
                  icp_code   <= icp_reg;
                  track_code <= dac_ovr ? dac_reg : MID_CODE;
                end
              end
            end

          GAIN:
            if (measure_done && !gain_high) begin
              count_low     <= measure_count;
              gain_high     <= 1'b1;
              measure_start <= 1'b1;
            end else if (gain_ready) begin
              if (gain_difference < GAIN_LEAST || gain_difference > GAIN_MOST) begin
                // A stuck DAC or a reversed gain would pick an extreme pump code, so fail instead
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state      <= PRESET;
                timer      <= '0;
                cal_done   <= 1'b1;
                icp_code   <= icp_chosen;
                icp_load   <= 1'b1;
                icp_value  <= icp_chosen;
                track_code <= dac_ovr ? dac_reg : MID_CODE;
              end
            end

          PRESET:
            if (timer == PRECHARGE_CYCLES - 12'd1) begin
              state        <= ACQUIRE;
              window_timer <= '0;
              window_first <= fall_total;
              streak       <= '0;
              track_timer  <= '0;
            end

          ACQUIRE: begin
            window_timer <= window_timer + 6'd1;
            track_timer  <= track_timer + 3'd1;

            // Close a lock window
            if (window_timer == WINDOW_CYCLES) begin
              window_first <= fall_total;
              if (window_exact) begin
                if (streak != 4'd15) streak <= streak + 4'd1;
              end else begin
                streak <= '0;
                if (lock) lol_set <= 1'b1;
              end
            end

            // Step the tracked code towards VCTRL
            if (track_en && track_timer == 3'd7) begin
              track_code <= track_next;
              if (track_next == 4'd0 || track_next == 4'd15) begin
                lol_set        <= 1'b1;
                state          <= PRECHARGE;
                timer          <= '0;
                window_used    <= window_long;
                threshold_used <= fail_threshold;
                bank_ovr_used  <= bank_ovr;
                icp_ovr_used   <= icp_ovr;
                cal_done       <= 1'b0;
                search_start   <= !bank_ovr;
                if (bank_ovr) bank_code <= bank_reg;
              end
            end

            lock <= streak >= lock_windows && code_inside
                    && !(window_timer == WINDOW_CYCLES && !window_exact)
                    && !(track_en && track_timer == 3'd7 && (track_next == 4'd0 || track_next == 4'd15));
          end

          FAIL:
            if (en_write) begin
              state          <= PRECHARGE;
              timer          <= '0;
              window_used    <= window_long;
              threshold_used <= fail_threshold;
              bank_ovr_used  <= bank_ovr;
              icp_ovr_used   <= icp_ovr;
              cal_fail       <= 1'b0;
              search_start   <= !bank_ovr;
              if (bank_ovr) bank_code <= bank_reg;
            end

          SLEEP:
            state <= STANDBY;

          STANDBY:
            if (!standby_req) begin
              timer <= '0;
              if (cal_done) state <= WAKE;
              else          state <= BIAS;
            end

          WAKE:
            if (timer == WAKE_CYCLES - 12'd1) begin
              state        <= ACQUIRE;
              window_timer <= '0;
              window_first <= fall_total;
              streak       <= '0;
              track_timer  <= '0;
            end

          default:
            state <= OFF;
        endcase
      end
    end

  assign in_standby  = state == STANDBY;
  assign state_code  = state;
  assign acquiring   = state == ACQUIRE;
  assign asleep      = state == SLEEP || state == STANDBY;
  assign waking      = state == WAKE;
  assign calibrating = state == SEARCH || state == GAIN;
  assign window_end  = state == ACQUIRE && window_timer == WINDOW_CYCLES;
  assign dac_load   = !dac_ovr && (state == PRESET || state == ACQUIRE);
  assign dac_value  = track_code;

  // Drive the analog pins from registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_en         <= 1'b0;
      vco_en          <= 1'b0;
      cp_en           <= 1'b0;
      dac_en          <= 1'b0;
      div_rstn        <= 1'b0;
      dac_drive_early <= 1'b0;
      release_early   <= 1'b0;
      bank            <= MID_CODE;
      dac             <= MID_CODE;
      icp             <= 3'd4;
    end else if (state != SLEEP) begin
      bias_en         <= state != OFF && state != STANDBY;
      vco_en          <= powered;
      cp_en           <= powered;
      dac_en          <= powered;
      div_rstn        <= counting;
      dac_drive_early <= driving;
      release_early   <= state == ACQUIRE;
      bank            <= state == SEARCH ? (band0 ? 4'd0 : trial) : bank_code;
      icp             <= icp_code;
      case (state)
        PRECHARGE, SEARCH, FAIL: dac <= MID_CODE;
        GAIN:                    dac <= gain_high ? GAIN_HIGH_TAP : GAIN_LOW_TAP;
        default:                 dac <= track_code;
      endcase
    end else begin
      release_early <= 1'b0;
    end

  // Release the PFD and pump on the falling REF edge after div8
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      dac_drive <= 1'b0;
      cp_hiz    <= 1'b1;
      pfd_rstn  <= 1'b0;
    end else begin
      dac_drive <= dac_drive_early;
      cp_hiz    <= !release_early;
      pfd_rstn  <= release_early;
    end

endmodule

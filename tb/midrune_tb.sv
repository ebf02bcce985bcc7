`timescale 1ns/1ps
// Midrune logic testbench
module midrune_tb;

  localparam real T_REF = 8.0;
  localparam real TICK = 0.5;
  localparam real C_FILTER = 51.4e-12;
  localparam real R_ZERO = 9.3e3;
  localparam real TAU_PRECHARGE = 60.0;
  localparam real F_TARGET = 4.0e9;
  localparam real MID_VCTRL = 0.88;

  // Tracking varactor at its highest gain, so that each tracker case needs only a few steps. Its
  // filter is shortened from 40 to 70 us to 5 us for run time, well inside the 49 us between steps
  // at TRKCFG 96. Bypassed, it settles a 64-code jump to within one code in 1.5 us, as trk_dac does.
  localparam real TRK_HZ_PER_CODE = 2.5e6;
  localparam int  TRK_MID = 64;
  localparam real TAU_TRK = 5000.0;
  localparam real TAU_TRK_BYPASS = 350.0;
  localparam int  HOLD_CYCLES = 250;

  localparam int OFF = 0, BIAS = 1, PRECHARGE = 2, SEARCH = 3, GAIN = 4, PRESET = 5,
                 ACQUIRE = 6, FAIL = 7, SLEEP = 8, IN_STANDBY = 9, WAKE = 10;
  localparam int TT = 0, SS_HOT = 1, FF_COLD = 2;

  // Logic under test
  logic       REF = 1'b0;
  logic       RST_N = 1'b1;
  logic       STANDBY = 1'b0;
  logic [3:0] REG_ADDR = 4'd9;
  logic [7:0] REG_WDATA = 8'd0;
  logic       REG_WE = 1'b0;
  logic       REG_RE = 1'b0;
  logic       CMP = 1'b0;
  logic       DIV = 1'b1;

  wire [7:0] REG_RDATA;
  wire       LOCK, CAL_FAIL, DAC_EN, DAC_DRIVE, CP_EN, CP_HIZ, PFD_RSTN, VCO_EN, DIV_RSTN, BIAS_EN;
  wire [3:0] BANK, DAC;
  wire [2:0] ICP;
  wire [6:0] TRK;
  wire       TRK_BYPASS;

  midrune_ctrl dut (
    .REF(REF), .RST_N(RST_N), .STANDBY(STANDBY), .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA),
    .REG_WE(REG_WE), .REG_RE(REG_RE), .CMP(CMP), .DIV(DIV), .REG_RDATA(REG_RDATA), .LOCK(LOCK), .CAL_FAIL(CAL_FAIL),
    .BANK(BANK), .DAC(DAC), .DAC_EN(DAC_EN), .DAC_DRIVE(DAC_DRIVE), .ICP(ICP), .CP_EN(CP_EN),
    .CP_HIZ(CP_HIZ), .PFD_RSTN(PFD_RSTN), .VCO_EN(VCO_EN), .DIV_RSTN(DIV_RSTN), .BIAS_EN(BIAS_EN),
    .TRK(TRK), .TRK_BYPASS(TRK_BYPASS)
  );

  always #(T_REF / 2) REF = ~REF;

  // Band tables
  real band_low [0:15];
  real band_high [0:15];
  real band_shape [0:90];
  real kv_lock_low, kv_lock_high;

  `include "bands.svh"

  // Model settings of the case
  int  corner = TT;
  real shift_hz = 0.0;
  real drift_hz = 0.0;
  real drift_rate = 0.0;
  real gain_scale = 1.0;
  real rail_low = 0.1;
  real rail_high = 1.7;
  real well_kick_hz = 0.0;

  // Model state
  real     vctrl = 0.2;
  real     trk_hz = 0.0;
  real     theta = 0.0;
  real     kick = 0.0;
  int      pump_state = 0;
  realtime charged_to = 0;
  int      div_epoch = 0;
  real     edge_delay;
  logic    edge_level;
  event    edge_due;

  function automatic real tap(input int code);
    return 0.4 + 0.06 * code;
  endfunction

  function automatic real shape_at(input real volts);
    real position, fraction;
    int  index;
    if (volts <= 0.4) return 0.0;
    if (volts >= 1.3) return 1.0;
    position = (volts - 0.4) / SHAPE_STEP;
    index = $rtoi(position);
    if (index >= SHAPE_POINTS - 1) return 1.0;
    fraction = position - index;
    return band_shape[index] + fraction * (band_shape[index + 1] - band_shape[index]);
  endfunction

  function automatic real band_hz(input int code, input real volts);
    return band_low[code] + (band_high[code] - band_low[code]) * shape_at(volts);
  endfunction

  // Oscillator frequency, with the tuning slope scaled about the search point
  function automatic real vco_hz(input int code, input real volts);
    real middle;
    middle = band_hz(code, MID_VCTRL);
    return middle + gain_scale * (band_hz(code, volts) - middle) + shift_hz + drift_hz + trk_hz;
  endfunction

  function automatic real vco_gain(input int code, input real volts);
    return (vco_hz(code, volts + 0.005) - vco_hz(code, volts - 0.005)) / 0.01;
  endfunction

  function automatic real pump_amps();
    return (155.0 + 40.0 * ICP) * 1e-6;
  endfunction

  // Pump charge into the filter, with the zero resistor's phase kick
  task automatic charge(input real nanoseconds, input int direction);
    real coulombs;
    if (!(CP_EN && BIAS_EN && !CP_HIZ) || nanoseconds <= 0.0) return;
    if (direction > 0 && vctrl >= rail_high) return;
    if (direction < 0 && vctrl <= rail_low) return;
    coulombs = direction * pump_amps() * nanoseconds * 1e-9;
    kick = kick + vco_gain(BANK, vctrl) * R_ZERO * coulombs / 32.0;
    vctrl = vctrl + coulombs / C_FILTER;
    if (vctrl > rail_high) vctrl = rail_high;
    if (vctrl < rail_low) vctrl = rail_low;
  endtask

  // Tristate PFD
  task automatic pfd_edge(input bit from_ref);
    if (!PFD_RSTN) begin
      pump_state = 0;
      return;
    end
    if (pump_state == (from_ref ? -1 : 1)) begin
      charge($realtime - charged_to, pump_state);
      pump_state = 0;
    end else if (pump_state == 0) begin
      pump_state = from_ref ? 1 : -1;
      charged_to = $realtime;
    end
  endtask

  always @(posedge REF) pfd_edge(1'b1);
  always @(posedge DIV) pfd_edge(1'b0);
  always @(negedge PFD_RSTN) pump_state = 0;

  // Place one DIV edge inside the coming tick
  always @(edge_due) begin : divider_output
    int epoch;
    epoch = div_epoch;
    #(edge_delay);
    if (epoch == div_epoch) DIV = edge_level;
  end

  // Pull VTRK down as VCO_EN drops the tank's wells
  always @(posedge VCO_EN) trk_hz = trk_hz - well_kick_hz;

  // Advance the filter, comparator, oscillator and divider by one tick
  always begin : model_tick
    real step, next, boundary, trk_target;
    int  trk_code;
    #(TICK);
    drift_hz = drift_hz + drift_rate * TICK;
    if (!$isunknown(TRK) && !$isunknown(TRK_BYPASS)) begin
      trk_code = TRK;
      trk_target = (trk_code - TRK_MID) * TRK_HZ_PER_CODE;
      trk_hz = trk_target + (trk_hz - trk_target) * $exp(-TICK / (TRK_BYPASS ? TAU_TRK_BYPASS : TAU_TRK));
    end
    if (pump_state != 0 && PFD_RSTN) begin
      charge($realtime - charged_to, pump_state);
      charged_to = $realtime;
    end
    if (DAC_EN && DAC_DRIVE && BIAS_EN)
      vctrl = tap(DAC) + (vctrl - tap(DAC)) * $exp(-TICK / TAU_PRECHARGE);
    CMP = DAC_EN && BIAS_EN && vctrl > tap(DAC);
    if (VCO_EN && BIAS_EN && DIV_RSTN) begin
      step = vco_hz(BANK, vctrl) * TICK * 1e-9 / 32.0 + kick;
      kick = 0.0;
      next = theta + step;
      boundary = ($floor(theta * 2.0) + 1.0) / 2.0;
      if (boundary <= next && step > 0.0) begin
        edge_delay = (boundary - theta) / step * TICK;
        if (edge_delay > TICK - 0.002) edge_delay = TICK - 0.002;
        edge_level = boundary == $floor(boundary);
        -> edge_due;
      end
      theta = next;
      if (theta >= 1.0) theta = theta - 1.0;
    end else begin
      // div8 holds DIV high in reset and first raises it about a REF period after the release
      div_epoch = div_epoch + 1;
      DIV = 1'b1;
      theta = 0.0;
      kick = 0.0;
    end
  end

  // Pin event times
  realtime div_released, pfd_released, hiz_released, drive_released, hiz_set, pfd_cleared;
  realtime bias_on, bias_off, vco_on, vco_off, div_held, cp_off, dac_off, lock_rose;
  int      lock_rises = 0;

  always @(posedge DIV_RSTN) div_released = $realtime;
  always @(negedge DIV_RSTN) div_held = $realtime;
  always @(posedge PFD_RSTN) pfd_released = $realtime;
  always @(negedge PFD_RSTN) pfd_cleared = $realtime;
  always @(negedge CP_HIZ) hiz_released = $realtime;
  always @(posedge CP_HIZ) hiz_set = $realtime;
  always @(negedge DAC_DRIVE) drive_released = $realtime;
  always @(posedge BIAS_EN) bias_on = $realtime;
  always @(negedge BIAS_EN) bias_off = $realtime;
  always @(posedge VCO_EN) vco_on = $realtime;
  always @(negedge VCO_EN) vco_off = $realtime;
  always @(negedge CP_EN) cp_off = $realtime;
  always @(negedge DAC_EN) dac_off = $realtime;
  always @(posedge LOCK) begin
    lock_rose = $realtime;
    lock_rises = lock_rises + 1;
  end

  // Tracking code and bypass events
  realtime trk_changed, bypass_rose, bypass_fell, count_started;
  int      trk_steps_up = 0;
  int      trk_steps_down = 0;
  int      trk_jumps = 0;
  int      lock_falls = 0;
  int      trk_before = TRK_MID;
  realtime last_step = -1.0;
  realtime shortest_step_gap = 1.0e9;

  always @(TRK)
    if (!$isunknown(TRK)) begin
      trk_changed = $realtime;
      if (TRK == trk_before + 1 || TRK == trk_before - 1) begin
        if (TRK > trk_before) trk_steps_up = trk_steps_up + 1;
        else                  trk_steps_down = trk_steps_down + 1;
        if (last_step >= 0.0 && $realtime - last_step < shortest_step_gap)
          shortest_step_gap = $realtime - last_step;
        last_step = $realtime;
      end else begin
        trk_jumps = trk_jumps + 1;
      end
      trk_before = TRK;
    end

  int      bypass_changes = 0;

  always @(posedge TRK_BYPASS) bypass_rose = $realtime;
  always @(negedge TRK_BYPASS) bypass_fell = $realtime;
  always @(TRK_BYPASS) bypass_changes = bypass_changes + 1;
  real     trk_error_at_count;

  always @(posedge dut.seq.measure_start) begin
    count_started = $realtime;
    trk_error_at_count = trk_hz - (TRK - TRK_MID) * TRK_HZ_PER_CODE;
  end
  // Icarus shows the sequencer's default and final assignments to LOCK as a zero-width pulse,
  // so a fall counts only if LOCK is still low a moment later
  always @(negedge LOCK) begin
    #0.1;
    if (!LOCK) lock_falls = lock_falls + 1;
  end

  // Bank pin changes during a search
  realtime bank_changes [0:7];
  int      bank_change_count = 0;

  always @(BANK)
    if (dut.seq.state == SEARCH && bank_change_count < 8) begin
      bank_changes[bank_change_count] = $realtime;
      bank_change_count = bank_change_count + 1;
    end

  // Print the model every 0.5 us with +trace
  initial
    if ($test$plusargs("trace"))
      forever begin
        #500;
        $display("  t %0.1f us state %0d bank %0d dac %0d icp %0d vctrl %0.3f f %0.2f MHz lock %b", $realtime / 1000.0,
                 state_now(), BANK, DAC, ICP, vctrl, (vco_hz(BANK, vctrl) - F_TARGET) / 1e6, LOCK);
      end

  // Case bookkeeping
  int    failures = 0;
  int    cases = 0;
  string case_name;
  string problems;

  task automatic begin_case(input string name);
    case_name = name;
    problems = "";
    $display("case %s at %0.1f us", name, $realtime / 1000.0);
  endtask

  // Icarus returns an empty string from a string ternary, so these use if and else
  task automatic expect_that(input bit condition, input string what);
    if (condition) return;
    if (problems.len() == 0) problems = what;
    else                     problems = {problems, "; ", what};
  endtask

  task automatic end_case();
    cases = cases + 1;
    if (problems.len() == 0) begin
      $display("PASS %s", case_name);
    end else begin
      failures = failures + 1;
      $display("FAIL %s: %s", case_name, problems);
    end
  endtask

  // Register access on REF
  realtime write_edge;

  task automatic write_reg(input int address, input int value);
    @(negedge REF);
    REG_ADDR = address[3:0];
    REG_WDATA = value[7:0];
    REG_WE = 1'b1;
    write_edge = $realtime + T_REF / 2;
    @(negedge REF);
    REG_WE = 1'b0;
    REG_ADDR = 4'd9;
  endtask

  task automatic read_reg(input int address, output int value);
    @(negedge REF);
    REG_ADDR = address[3:0];
    REG_RE = 1'b1;
    #(T_REF / 2 - 0.1);
    value = REG_RDATA;
    @(negedge REF);
    REG_RE = 1'b0;
    REG_ADDR = 4'd9;
  endtask

  function automatic int state_now();
    return dut.seq.state;
  endfunction

  task automatic wait_state(input int wanted, input real limit_ns, output bit reached);
    realtime start;
    start = $realtime;
    reached = 1'b0;
    while ($realtime - start < limit_ns) begin
      @(posedge REF);
      #0.1;
      if (state_now() == wanted) begin
        reached = 1'b1;
        return;
      end
    end
  endtask

  task automatic wait_lock(input real limit_ns, output bit locked);
    realtime start;
    start = $realtime;
    locked = 1'b0;
    while ($realtime - start < limit_ns) begin
      @(posedge REF);
      #0.1;
      if (LOCK) begin
        locked = 1'b1;
        return;
      end
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge REF);
    #0.1;
  endtask

  // Watch TRK and TRK_BYPASS through COUNT cycles of standby
  task automatic watch_standby(input int count, input logic [6:0] code, output bit changed);
    changed = 1'b0;
    repeat (count) begin
      @(posedge REF);
      #0.1;
      if (TRK != code || TRK_BYPASS) changed = 1'b1;
    end
  endtask

  // Reset the logic and the model
  task automatic restart(input int corner_index);
    corner = corner_index;
    load_bands(corner_index);
    shift_hz = 0.0;
    drift_hz = 0.0;
    drift_rate = 0.0;
    gain_scale = 1.0;
    rail_low = 0.1;
    rail_high = 1.7;
    well_kick_hz = 0.0;
    STANDBY = 1'b0;
    REG_WE = 1'b0;
    @(posedge REF);
    #2.3;
    RST_N = 1'b0;
    vctrl = 0.2;

    // Start VTRK at 0 V, as at power-up, so that every search relies on the reset's bypass hold
    trk_hz = -TRK_MID * TRK_HZ_PER_CODE;
    wait_cycles(3);
    #1.7;
    RST_N = 1'b1;
  endtask

  task automatic cold_start(input int corner_index, output bit locked);
    restart(corner_index);
    wait_lock(45000.0, locked);
  endtask

  function automatic int centre_code();
    int  best;
    real error, best_error;
    best = 0;
    best_error = 1e12;
    for (int code = 0; code < 16; code++) begin
      error = (band_low[code] + band_high[code]) / 2.0 + shift_hz - F_TARGET;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  // Shift every band so that the target sits at a given frequency of the table
  task automatic place_target(input real table_hz);
    shift_hz = F_TARGET - table_hz;
  endtask

  function automatic int icp_for(input real difference);
    if (difference >= 41) return 0;
    if (difference >= 33) return 1;
    if (difference >= 28) return 2;
    if (difference >= 24) return 3;
    if (difference >= 22) return 4;
    if (difference >= 19) return 5;
    if (difference >= 17) return 6;
    return 7;
  endfunction

  function automatic real expected_difference(input int code);
    return (vco_hz(code, tap(12)) - vco_hz(code, tap(3))) * 2.0 * 1024.0 * T_REF * 1e-9 / 32.0;
  endfunction

  function automatic bit parked();
    return CP_HIZ && !PFD_RSTN && VCO_EN && BIAS_EN;
  endfunction

  function automatic bit gated();
    return !BIAS_EN && !VCO_EN && !DIV_RSTN && !CP_EN && !DAC_EN && !DAC_DRIVE && CP_HIZ && !PFD_RSTN;
  endfunction

  function automatic bit reset_row();
    return !BIAS_EN && !VCO_EN && !DIV_RSTN && !CP_EN && !DAC_EN && !DAC_DRIVE && CP_HIZ === 1'b1
           && PFD_RSTN === 1'b0 && LOCK === 1'b0 && CAL_FAIL === 1'b0 && BANK === 4'd8 && DAC === 4'd8
           && ICP === 3'd4;
  endfunction

  function automatic bit on_rising(input realtime moment);
    real phase;
    phase = moment - T_REF / 2 - T_REF * $floor((moment - T_REF / 2) / T_REF);
    return phase < 0.01 || phase > T_REF - 0.01;
  endfunction

  function automatic bit near(input real a, input real b, input real tolerance);
    return a - b <= tolerance && b - a <= tolerance;
  endfunction

  // Common checks after a release into acquisition
  task automatic check_release(input string label);
    expect_that(on_rising(div_released), $sformatf("%s div8 released at %0.3f ns, off a rising REF edge", label, div_released));
    expect_that(near(pfd_released - div_released, T_REF / 2, 0.01),
                $sformatf("%s PFD_RSTN rose %0.3f ns after div8", label, pfd_released - div_released));
    expect_that(near(hiz_released - div_released, T_REF / 2, 0.01),
                $sformatf("%s CP_HIZ fell %0.3f ns after div8", label, hiz_released - div_released));
    expect_that(near(drive_released - div_released, T_REF / 2, 0.01),
                $sformatf("%s DAC_DRIVE fell %0.3f ns after div8", label, drive_released - div_released));
  endtask

  task automatic check_locked(input string label);
    real error_hz;
    int  status;
    error_hz = vco_hz(BANK, vctrl) - F_TARGET;
    read_reg(1, status);
    expect_that(status[3], {label, " CAL_DONE low"});
    expect_that(!CAL_FAIL && !status[2], {label, " CAL_FAIL set"});
    expect_that(near(error_hz, 0.0, 0.2e6), $sformatf("%s oscillator %0.3f MHz off target in lock", label, error_hz / 1e6));
    expect_that(near(tap(DAC), vctrl, 0.061), $sformatf("%s tracked code %0d against VCTRL %0.3f V", label, DAC, vctrl));
    expect_that(DAC_EN && !DAC_DRIVE && PFD_RSTN && !CP_HIZ && CP_EN && VCO_EN && DIV_RSTN && BIAS_EN,
                {label, " enables differ from the acquisition row"});
  endtask

  // Cases
  task automatic case_cold_start(input int corner_index);
    bit      locked;
    int      centre;
    realtime released;
    begin_case({"cold_start_", corner_name(corner_index)});
    cold_start(corner_index, locked);
    centre = centre_code();
    expect_that(locked, "no LOCK within 45 us of reset");
    if (locked) begin
      expect_that(BANK >= centre - 1 && BANK <= centre + 1,
                  $sformatf("band %0d chosen, centre band %0d", BANK, centre));
      expect_that(near(vco_on - bias_on, 64 * T_REF, 0.01), $sformatf("bias led the oscillator by %0.1f ns", vco_on - bias_on));
      check_release("");
      check_locked("");
      released = div_released;
      $display("  band %0d, ICP %0d, DAC %0d, VCTRL %0.3f V, lock %0.2f us after release", BANK, ICP, DAC,
               vctrl, (lock_rose - released) / 1000.0);
    end
    end_case();
  endtask

  // Rising REF edges, counted from a start, on which a cold start's states and TRK_BYPASS change
  int bias_edge, precharge_edge, search_edge, count_edge, hold_close_edge, hold_open_edge, hold_changes;
  int hold_trk_low, hold_trk_high;
  bit bypass_at_start;

  task automatic follow_cold_start(input int edges);
    int changes_before;
    bias_edge = 0;
    precharge_edge = 0;
    search_edge = 0;
    count_edge = 0;
    hold_close_edge = 0;
    hold_open_edge = 0;
    hold_trk_low = TRK;
    hold_trk_high = TRK;
    bypass_at_start = TRK_BYPASS;
    changes_before = bypass_changes;
    for (int k = 1; k <= edges && search_edge == 0; k++) begin
      @(posedge REF);
      #0.1;
      if (state_now() == BIAS && bias_edge == 0) bias_edge = k;
      if (state_now() == PRECHARGE && precharge_edge == 0) precharge_edge = k;
      if (state_now() == SEARCH && search_edge == 0) search_edge = k;
      if (dut.seq.measure_start && count_edge == 0) count_edge = k;
      if (TRK_BYPASS && hold_close_edge == 0) hold_close_edge = k;
      if (!TRK_BYPASS && hold_close_edge != 0 && hold_open_edge == 0) hold_open_edge = k;
      if (TRK < hold_trk_low) hold_trk_low = TRK;
      if (TRK > hold_trk_high) hold_trk_high = TRK;
    end
    hold_changes = bypass_changes - changes_before;
    $display("  BIAS on edge %0d, TRK_BYPASS closed on edge %0d and opened on edge %0d, PRECHARGE on edge %0d for %0d cycles, first count on edge %0d",
             bias_edge, hold_close_edge, hold_open_edge, precharge_edge, search_edge - precharge_edge, count_edge);
    $display("  VTRK %0.3f MHz off its code as the first count began", trk_error_at_count / 1e6);
  endtask

  // Check a cold start whose bypass hold runs from its bias entry
  // The search starts one edge after the bypass opens, because the sequencer sees the registered
  // end of the hold.
  localparam int COLD_PRECHARGE = HOLD_CYCLES - 64 + 1;

  task automatic expect_bias_hold(input string label);
    expect_that(bias_edge != 0 && hold_close_edge == bias_edge && hold_open_edge == bias_edge + HOLD_CYCLES,
                $sformatf("%s bypass closed on edge %0d and opened on edge %0d, bias on edge %0d", label,
                          hold_close_edge, hold_open_edge, bias_edge));
    expect_that(precharge_edge == bias_edge + 64 && search_edge - precharge_edge == COLD_PRECHARGE,
                $sformatf("%s precharge of %0d cycles from edge %0d", label, search_edge - precharge_edge, precharge_edge));
    expect_that(count_edge > hold_open_edge, $sformatf("%s first count on edge %0d, bypass opened on edge %0d", label,
                count_edge, hold_open_edge));
    expect_that(near(trk_error_at_count, 0.0, 0.25e6),
                $sformatf("%s VTRK %0.3f MHz off its code at the first count", label, trk_error_at_count / 1e6));
    expect_that(hold_trk_low == TRK_MID && hold_trk_high == TRK_MID,
                $sformatf("%s TRK moved to %0d..%0d in the hold", label, hold_trk_low, hold_trk_high));
  endtask

  // Wake with CAL_DONE low and TRK already at 64, so no jump starts a hold
  task automatic case_cold_start_after_standby();
    bit locked, reached;
    int status;
    begin_case("cold_start_after_standby_bypass_hold");
    restart(TT);
    well_kick_hz = 10e6;
    wait_state(SEARCH, 4000.0, reached);
    wait_cycles(300);
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    read_reg(1, status);
    expect_that(reached && !status[3] && !TRK_BYPASS && dut.track.hold == 0 && TRK == TRK_MID,
                $sformatf("standby with CAL_DONE %b, bypass %b, hold %0d, TRK %0d", status[3], TRK_BYPASS,
                          dut.track.hold, TRK));
    wait_cycles(100);

    // Wake into bias and follow the hold to the search
    @(posedge REF);
    #3.3;
    STANDBY = 1'b0;
    finish_bias_hold("wake", "the wake");
  endtask

  // Follow a cold start's hold to the search and lock, then end the case
  task automatic finish_bias_hold(input string label, input string cause);
    bit locked;
    follow_cold_start(400);
    expect_bias_hold(label);
    wait_lock(45000.0, locked);
    expect_that(locked, {"no lock after ", cause});
    if (locked) check_locked("");
    well_kick_hz = 0.0;
    end_case();
  endtask

  // Clear EN in lock and set it again, TRK at 64 throughout
  task automatic case_cold_start_after_enable();
    bit locked, reached;
    begin_case("cold_start_after_enable_bypass_hold");
    cold_start(TT, locked);
    expect_that(locked && TRK == TRK_MID, $sformatf("first lock %b with TRK %0d", locked, TRK));
    well_kick_hz = 10e6;
    write_reg(0, 8'h10);
    wait_state(OFF, 100.0, reached);
    wait_cycles(20);
    expect_that(reached && gated() && !TRK_BYPASS && dut.track.hold == 0,
                $sformatf("EN clear left state %0d, bypass %b, hold %0d", state_now(), TRK_BYPASS, dut.track.hold));

    // Set EN and follow the hold to the search
    write_reg(0, 8'h11);
    finish_bias_hold("restart", "EN was set again");
  endtask

  // The reset's hold restarts on its bias entry, so the precharge matches the other cold starts
  task automatic case_cold_start_reset_precharge();
    bit locked;
    begin_case("cold_start_reset_precharge");
    restart(TT);
    follow_cold_start(400);
    expect_that(bypass_at_start && hold_close_edge == 1 && hold_changes == 1,
                $sformatf("bypass %b at release, closed on edge %0d, %0d changes", bypass_at_start, hold_close_edge,
                          hold_changes));
    expect_that(hold_open_edge == bias_edge + HOLD_CYCLES,
                $sformatf("bypass opened on edge %0d, bias on edge %0d", hold_open_edge, bias_edge));
    expect_that(precharge_edge == bias_edge + 64 && search_edge - precharge_edge == COLD_PRECHARGE,
                $sformatf("precharge of %0d cycles from edge %0d", search_edge - precharge_edge, precharge_edge));
    expect_that(count_edge > hold_open_edge, $sformatf("first count on edge %0d, bypass opened on edge %0d",
                count_edge, hold_open_edge));
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after reset");
    if (locked) check_locked("");
    end_case();
  endtask

  task automatic case_gain_order(input real first_scale, input real second_scale);
    bit  locked;
    int  codes [0:1];
    real scales [0:1];
    real difference;
    int  register_value;
    scales[0] = first_scale;
    scales[1] = second_scale;
    begin_case($sformatf("gain_calibration_%0.2f_then_%0.2f", first_scale, second_scale));
    for (int run = 0; run < 2; run++) begin
      restart(TT);
      gain_scale = scales[run];
      wait_lock(45000.0, locked);
      difference = expected_difference(BANK);
      codes[run] = ICP;
      read_reg(4, register_value);
      expect_that(locked, $sformatf("no lock at gain scale %0.2f", scales[run]));
      expect_that(register_value == ICP, "ICP register differs from the ICP pins");
      expect_that(ICP == icp_for(difference) || ICP == icp_for(difference - 1.0) || ICP == icp_for(difference + 1.0),
                  $sformatf("ICP %0d for a count difference of %0.1f", ICP, difference));
      $display("  gain scale %0.2f: difference %0.1f counts, ICP %0d", scales[run], difference, ICP);
    end
    if (first_scale > second_scale) expect_that(codes[0] < codes[1], "higher gain did not get a lower pump code");
    else                            expect_that(codes[0] > codes[1], "lower gain did not get a higher pump code");
    end_case();
  endtask

  task automatic case_gain_out_of_range(input real scale);
    bit reached, locked;
    int status;
    real difference;
    if (scale < 0.0) begin_case($sformatf("gain_calibration_fails_reversed_%0.2f", -scale));
    else             begin_case($sformatf("gain_calibration_fails_at_scale_%0.2f", scale));
    restart(TT);
    gain_scale = scale;
    wait_state(FAIL, 45000.0, reached);
    difference = expected_difference(BANK);
    expect_that(reached, $sformatf("calibration did not fail for a count difference of %0.1f", difference));
    wait_cycles(20);
    read_reg(1, status);
    expect_that(CAL_FAIL && status[2], "CAL_FAIL low");
    expect_that(!status[3], "CAL_DONE set on a failed gain calibration");
    expect_that(ICP == 3'd4, $sformatf("ICP %0d after a failed gain calibration, 4 expected", ICP));
    expect_that(parked(), "loop not parked");
    expect_that(!LOCK, "LOCK set on a failed gain calibration");
    $display("  gain scale %0.2f: difference %0.1f counts, ICP %0d", scale, difference, ICP);

    // Recover once the gain is back
    gain_scale = 1.0;
    write_reg(0, 8'h11);
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after recovery");
    expect_that(!CAL_FAIL, "CAL_FAIL stayed after recovery");
    end_case();
  endtask

  task automatic case_out_of_range(input bit above);
    bit reached, locked;
    int status;
    if (above) begin_case("target_above_every_band");
    else       begin_case("target_below_every_band");
    restart(TT);
    if (above) place_target(band_hz(15, MID_VCTRL) + 80e6);
    else       place_target(band_hz(0, MID_VCTRL) - 80e6);
    wait_state(FAIL, 30000.0, reached);
    expect_that(reached, "calibration never failed");
    wait_cycles(20);
    read_reg(1, status);
    expect_that(CAL_FAIL && status[2], "CAL_FAIL low");
    expect_that(!status[3], "CAL_DONE set on a failed search");
    expect_that(parked(), "loop not parked with the oscillator on");
    expect_that(!LOCK, "LOCK set on a failed search");
    wait_cycles(200);
    expect_that(state_now() == FAIL && parked(), "parked state did not hold");

    // Recover with the target back inside the bands
    shift_hz = 0.0;
    if (above) begin
      write_reg(0, 8'h11);
    end else begin
      RST_N = 1'b0;
      wait_cycles(2);
      RST_N = 1'b1;
    end
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after recovery");
    expect_that(!CAL_FAIL, "CAL_FAIL stayed after recovery");
    if (locked) check_locked("recovered");
    end_case();
  endtask

  task automatic case_band0_upper_half();
    bit locked;
    begin_case("target_in_band0_upper_half");
    restart(TT);
    place_target(band_hz(0, MID_VCTRL) + 0.3 * (band_hz(1, MID_VCTRL) - band_hz(0, MID_VCTRL)));
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock");
    expect_that(BANK == 0, $sformatf("band %0d chosen, band 0 expected", BANK));
    if (locked) check_locked("");
    end_case();
  endtask

  task automatic case_boundary(input int code, input bit exact);
    bit locked;
    if (exact) begin_case($sformatf("target_on_band_%0d", code));
    else       begin_case($sformatf("target_between_bands_%0d_%0d", code, code + 1));
    restart(TT);
    if (exact) place_target(band_hz(code, MID_VCTRL));
    else       place_target((band_hz(code, MID_VCTRL) + band_hz(code + 1, MID_VCTRL)) / 2.0);
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock");
    if (exact) expect_that(BANK == code, $sformatf("band %0d chosen", BANK));
    else       expect_that(BANK == code || BANK == code + 1, $sformatf("band %0d chosen", BANK));
    if (locked) check_locked("");
    end_case();
  endtask

  task automatic case_slipping_loop();
    bit      locked;
    int      status, code_at_drop;
    real     gain;
    realtime start;
    begin_case("slipping_loop");
    cold_start(TT, locked);
    expect_that(locked, "no first lock");
    read_reg(1, status);
    expect_that(!status[1], "LOL set before the slip");

    // Rail the pump 20 mV above the lock point, 6 MHz short of target there
    gain = vco_gain(BANK, vctrl);
    rail_high = vctrl + 0.02;
    drift_hz = -(gain * 0.02 + 6e6);
    start = $realtime;
    while (LOCK && $realtime - start < 60000.0) @(posedge REF);
    #0.1;
    code_at_drop = DAC;
    read_reg(1, status);
    expect_that(!LOCK, "LOCK held for 60 us on a slipping loop");
    expect_that(status[1], "LOL not set");
    expect_that(code_at_drop >= 1 && code_at_drop <= 14, $sformatf("LOCK fell with the code at %0d, not by the window", code_at_drop));
    end_case();
  endtask

  task automatic case_drifted_lock_point();
    bit locked, reached;
    int status, first_bank;
    begin_case("drifted_lock_point");
    cold_start(TT, locked);
    expect_that(locked, "no first lock");
    first_bank = BANK;
    drift_hz = -60e6;
    wait_state(PRECHARGE, 20000.0, reached);
    wait_cycles(2);
    read_reg(1, status);
    expect_that(reached, "no new search after the drift");
    expect_that(status[1], "LOL not set");
    expect_that(!LOCK, "LOCK held while the search reran");
    wait_state(SEARCH, 2000.0, reached);
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after the new search");
    expect_that(BANK > first_bank, $sformatf("band %0d after drift, %0d before", BANK, first_bank));
    if (locked) check_locked("relocked");
    end_case();
  endtask

  task automatic case_rail_before_lock();
    bit reached;
    int status;
    begin_case("code_at_end_before_lock");
    restart(TT);
    lock_rises = 0;
    write_reg(2, 0);
    write_reg(0, 8'h15);
    wait_state(ACQUIRE, 30000.0, reached);
    expect_that(reached, "no release with band 0 forced");
    wait_state(PRECHARGE, 10000.0, reached);
    wait_cycles(2);
    read_reg(1, status);
    expect_that(reached, "tracked code at its end did not rerun the search");
    expect_that(status[1], "LOL not set");
    expect_that(lock_rises == 0, "LOCK rose with the lock point outside the window");
    end_case();
  endtask

  task automatic check_wake(input string label, input realtime fell, input int held_bank, input int held_dac);
    bit locked;
    wait_state(ACQUIRE, 1000.0, locked);
    wait_cycles(2);
    expect_that(locked, {label, " no release after wake"});
    expect_that(BANK == held_bank, $sformatf("%s band %0d after wake, %0d held", label, BANK, held_bank));
    expect_that(near(bias_on - fell, 28.0, 8.0), $sformatf("%s bias on %0.1f ns after STANDBY fell", label, bias_on - fell));
    expect_that(div_released - fell > 376.0 && div_released - fell <= 384.01,
                $sformatf("%s div8 released %0.3f ns after STANDBY fell", label, div_released - fell));
    check_release(label);
    wait_lock(6000.0, locked);
    expect_that(locked, {label, " no LOCK within 6 us of wake"});
    if (locked) check_locked(label);
    $display("  %s: div8 released %0.1f ns after wake, LOCK %0.2f us after release", label,
             div_released - fell, (lock_rose - div_released) / 1000.0);
  endtask

  task automatic case_standby(input real offset);
    bit      locked, reached;
    int      held_bank, held_dac, status;
    realtime fell, entered;
    begin_case($sformatf("standby_wake_%0.1f_ns_after_ref", offset));
    cold_start(TT, locked);
    expect_that(locked, "no first lock");
    held_bank = BANK;
    held_dac = DAC;

    // Enter standby from lock
    @(posedge REF);
    #3.3;
    STANDBY = 1'b1;
    entered = $realtime;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    read_reg(1, status);
    expect_that(reached && status[4], "IN_STANDBY not set");
    expect_that(gated(), "an enable stayed on in standby");
    expect_that(hiz_set > entered && pfd_cleared > entered, "pump and PFD not parked on entry");
    expect_that(hiz_set < vco_off && hiz_set < bias_off && hiz_set < div_held && hiz_set < cp_off && hiz_set < dac_off,
                "enables gated before CP_HIZ was set");
    expect_that(pfd_cleared < vco_off && pfd_cleared < div_held, "oscillator gated before the PFD was cleared");
    expect_that(!LOCK, "LOCK held in standby");
    wait_cycles(100);
    expect_that(BANK == held_bank && DAC == held_dac, "codes moved in standby");

    // Wake at the given offset from a rising REF edge
    @(posedge REF);
    #(offset);
    STANDBY = 1'b0;
    fell = $realtime;
    check_wake("wake", fell, held_bank, held_dac);
    end_case();
  endtask

  task automatic case_standby_register();
    bit      locked, reached;
    int      held_bank, held_dac;
    realtime written;
    begin_case("standby_by_register");
    cold_start(TT, locked);
    held_bank = BANK;
    held_dac = DAC;
    write_reg(0, 8'h13);
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    expect_that(reached && gated(), "CTRL.STANDBY did not gate the loop");
    wait_cycles(50);
    write_reg(0, 8'h11);
    written = write_edge;
    wait_state(ACQUIRE, 1000.0, reached);
    wait_cycles(2);
    expect_that(reached, "no wake after clearing CTRL.STANDBY");
    expect_that(near(div_released - written, 48 * T_REF, 0.01),
                $sformatf("div8 released %0.1f ns after the write edge", div_released - written));
    check_release("register wake");
    wait_lock(6000.0, locked);
    expect_that(locked, "no LOCK after register wake");
    expect_that(BANK == held_bank, "band moved through standby");
    end_case();
  endtask

  task automatic case_standby_during_search();
    bit reached, locked;
    int status;
    begin_case("standby_during_search");
    restart(TT);
    wait_state(SEARCH, 4000.0, reached);
    wait_cycles(300);
    #2.1;
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    read_reg(1, status);
    expect_that(reached && gated(), "standby not entered from the search");
    expect_that(!status[3], "CAL_DONE set during the search");
    wait_cycles(30);
    #5.2;
    STANDBY = 1'b0;
    wait_state(BIAS, 100.0, reached);
    expect_that(reached, "wake did not restart from bias");
    bank_change_count = 0;
    wait_state(SEARCH, 4000.0, reached);
    expect_that(reached, "no new search on wake");
    wait_cycles(2);
    expect_that(BANK == 8, $sformatf("new search began at band %0d", BANK));
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after the new search");
    if (locked) check_locked("");
    end_case();
  endtask

  // Every register a write may reach, read back together, STATUS left out
  localparam logic [8*4-1:0] WRITABLE = {4'd0, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd10, 4'd11};

  task automatic snapshot(output logic [63:0] values);
    int value;
    values = '0;
    for (int k = 0; k < 8; k++) begin
      read_reg(WRITABLE[k*4 +: 4], value);
      values[k*8 +: 8] = value[7:0];
    end
  endtask

  // Writes of reserved addresses and out-of-range values, as address and data
  localparam int BAD_WRITES = 16;
  localparam logic [BAD_WRITES*12-1:0] BAD = {
    4'd0, 8'h91,  4'd0, 8'hD1,  4'd2, 8'h10,  4'd3, 8'h1F,  4'd4, 8'h08,  4'd5, 8'h21,
    4'd6, 8'h00,  4'd6, 8'h10,  4'd7, 8'h05,  4'd9, 8'h02,  4'd10, 8'hC0, 4'd11, 8'h00,
    4'd11, 8'h5F, 4'd12, 8'h01, 4'd13, 8'h01, 4'd15, 8'h01};

  task automatic try_bad_writes(input string label);
    logic [63:0] earlier, later;
    int          status, state_before, address, value;
    for (int k = 0; k < BAD_WRITES; k++) begin
      address = BAD[(BAD_WRITES - 1 - k)*12 + 8 +: 4];
      value = BAD[(BAD_WRITES - 1 - k)*12 +: 8];
      write_reg(1, 8'h20);
      snapshot(earlier);
      state_before = state_now();
      write_reg(address, value);
      snapshot(later);
      read_reg(1, status);
      expect_that(status[5], $sformatf("%s write of 0x%02h to %0d did not set REG_ERR", label, value[7:0], address));
      expect_that(earlier == later, $sformatf("%s write of 0x%02h to %0d changed a register", label, value[7:0], address));
      expect_that(state_now() == state_before, $sformatf("%s write of 0x%02h to %0d changed the state", label, value[7:0], address));
    end
    write_reg(1, 8'h20);
    read_reg(1, status);
    expect_that(!status[5], {label, " REG_ERR did not clear"});
  endtask

  task automatic case_writes_during_search();
    bit  reached, locked;
    int  count_low, count_high, bank_register, search_register;
    real spacing;
    begin_case("register_writes_during_search");
    restart(TT);
    wait_state(SEARCH, 4000.0, reached);
    bank_change_count = 0;
    wait_cycles(20);
    try_bad_writes("search");

    // A longer window and a bank write take effect only after this search
    write_reg(5, 8'h0D);
    write_reg(2, 8'h03);
    wait_state(GAIN, 20000.0, reached);
    wait_cycles(2);
    read_reg(7, count_low);
    read_reg(8, count_high);
    read_reg(2, bank_register);
    read_reg(5, search_register);
    spacing = bank_changes[2] - bank_changes[1];
    expect_that(reached, "search did not finish");
    expect_that(near(spacing, 266 * T_REF, 0.01), $sformatf("decisions %0.1f ns apart after the SEARCH write", spacing));
    expect_that(near(count_high * 256 + count_low, 512, 24), $sformatf("last count %0d at the 256-cycle window", count_high * 256 + count_low));
    expect_that(bank_register == BANK, $sformatf("BANK register %0d, search chose %0d", bank_register, BANK));
    expect_that(search_register == 8'h0D, "SEARCH write lost");
    wait_lock(30000.0, locked);
    expect_that(locked, "no lock after the first search");

    // The next search counts over 512 cycles
    write_reg(0, 8'h10);
    wait_cycles(4);
    expect_that(state_now() == OFF && reset_row_enables(), "clearing EN did not park the loop");
    bank_change_count = 0;
    write_reg(0, 8'h11);
    wait_state(GAIN, 40000.0, reached);
    wait_cycles(2);
    read_reg(7, count_low);
    read_reg(8, count_high);
    spacing = bank_changes[2] - bank_changes[1];
    expect_that(near(spacing, 522 * T_REF, 0.01), $sformatf("decisions %0.1f ns apart at the 512-cycle window", spacing));
    expect_that(near(count_high * 256 + count_low, 1024, 40), $sformatf("last count %0d at the 512-cycle window", count_high * 256 + count_low));
    wait_lock(30000.0, locked);
    expect_that(locked, "no lock after the 512-cycle search");
    end_case();
  endtask

  task automatic case_count_read_across_count_end();
    bit      reached;
    int      count_low, count_high, first_count, second_count, first_pair, second_pair;
    realtime start;
    begin_case("count_read_across_count_end");
    restart(TT);
    wait_state(GAIN, 20000.0, reached);
    wait_cycles(2);
    first_count = dut.regs.count;
    read_reg(7, count_low);

    // Let the first gain count end before COUNT_HIGH is read
    start = $realtime;
    while (dut.regs.count == first_count && $realtime - start < 20000.0) @(posedge REF);
    #0.1;
    second_count = dut.regs.count;
    read_reg(8, count_high);
    first_pair = count_high * 256 + count_low;
    expect_that(reached, "search did not finish");
    expect_that(second_count != first_count, "no count ended between the two reads");
    expect_that(second_count[11:8] != first_count[11:8],
                $sformatf("counts %0d and %0d share bits 11:8, so a torn pair would not show", first_count, second_count));
    expect_that(first_pair == first_count,
                $sformatf("pair read %0d across the end of a count, %0d before and %0d after", first_pair, first_count, second_count));

    // A new pair reads the new count
    read_reg(7, count_low);
    read_reg(8, count_high);
    second_pair = count_high * 256 + count_low;
    expect_that(second_pair == second_count, $sformatf("next pair read %0d, count %0d", second_pair, second_count));
    $display("  counts %0d then %0d, pairs read %0d then %0d", first_count, second_count, first_pair, second_pair);
    end_case();
  endtask

  function automatic bit reset_row_enables();
    return !BIAS_EN && !VCO_EN && !DIV_RSTN && !CP_EN && !DAC_EN && !DAC_DRIVE && CP_HIZ && !PFD_RSTN;
  endfunction

  task automatic case_writes_during_standby();
    bit      locked, reached;
    int      held_bank, status, lock_windows;
    realtime fell;
    begin_case("register_writes_during_standby");
    cold_start(TT, locked);
    held_bank = BANK;
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    try_bad_writes("standby");
    write_reg(6, 8);
    write_reg(2, 8'h05);
    wait_cycles(4);
    read_reg(1, status);
    read_reg(6, lock_windows);
    expect_that(state_now() == IN_STANDBY && status[4] && gated(), "writes in standby left standby");
    expect_that(lock_windows == 8, "LOCKCFG write lost in standby");
    expect_that(BANK == held_bank, "held band moved in standby");
    @(posedge REF);
    #1.0;
    STANDBY = 1'b0;
    fell = $realtime;
    wait_state(ACQUIRE, 1000.0, reached);
    wait_lock(10000.0, locked);
    expect_that(locked, "no lock after wake");
    expect_that(BANK == held_bank, $sformatf("band %0d after wake, %0d held", BANK, held_bank));
    expect_that(lock_rose - div_released >= 8 * 64 * T_REF,
                $sformatf("LOCK %0.0f ns after release with LOCKCFG 8", lock_rose - div_released));
    end_case();
  endtask

  // Reset from a given state
  task automatic case_reset_in(input int target);
    bit    reached, locked;
    int    status, state_register;
    string name;
    case (target)
      OFF: name = "off"; BIAS: name = "bias"; PRECHARGE: name = "precharge"; SEARCH: name = "search";
      GAIN: name = "gain"; PRESET: name = "preset"; ACQUIRE: name = "acquire"; FAIL: name = "fail";
      SLEEP: name = "sleep"; IN_STANDBY: name = "standby"; WAKE: name = "wake"; default: name = "unknown";
    endcase
    begin_case({"reset_in_", name});
    restart(TT);
    case (target)
      OFF: begin
        write_reg(0, 8'h10);
        wait_state(OFF, 100.0, reached);
      end
      FAIL: begin
        place_target(band_hz(15, MID_VCTRL) + 80e6);
        wait_state(FAIL, 30000.0, reached);
      end
      SLEEP, IN_STANDBY: begin
        wait_state(SEARCH, 4000.0, reached);
        STANDBY = 1'b1;
        wait_state(target, 100.0, reached);
      end
      WAKE: begin
        wait_state(ACQUIRE, 30000.0, reached);
        STANDBY = 1'b1;
        wait_state(IN_STANDBY, 100.0, reached);
        STANDBY = 1'b0;
        wait_state(WAKE, 100.0, reached);
      end
      default: wait_state(target, 30000.0, reached);
    endcase
    expect_that(reached, "state never reached");

    // Assert reset mid-cycle and look at once
    #1.9;
    RST_N = 1'b0;
    #0.5;
    read_reg(9, state_register);
    read_reg(1, status);
    expect_that(reset_row(), "outputs differ from the reset row");
    expect_that(state_register == OFF && status == 0, $sformatf("state %0d, status 0x%02h in reset", state_register, status));
    STANDBY = 1'b0;
    shift_hz = 0.0;
    wait_cycles(3);
    #1.3;
    RST_N = 1'b1;
    wait_cycles(4);
    expect_that(BIAS_EN && state_now() == BIAS, "no cold start after release");
    end_case();
  endtask

  // Tracker cases start from a lock with VCTRL between taps 7 and 8
  localparam int  CENTRE_BAND = 8;
  localparam real CENTRE_VCTRL = 0.85;
  localparam int  WINDOW = 64;
  localparam int  TRK_WINDOWS = 96;

  task automatic clear_trk_counts();
    trk_steps_up = 0;
    trk_steps_down = 0;
    trk_jumps = 0;
    lock_falls = 0;
    last_step = -1.0;
    shortest_step_gap = 1.0e9;
  endtask

  // Lock with TRK held at CODE through the search, the tank shifted to match
  task automatic lock_centred(input int code, output bit locked);
    restart(TT);
    place_target(band_hz(CENTRE_BAND, CENTRE_VCTRL));
    wait_cycles(4);
    if (code != TRK_MID) begin
      write_reg(10, code);
      write_reg(0, 8'h51);
      drift_hz = -(code - TRK_MID) * TRK_HZ_PER_CODE;
    end
    wait_lock(45000.0, locked);
    if (code != TRK_MID) write_reg(0, 8'h11);
    clear_trk_counts();
  endtask

  task automatic tracked_span(input int windows, output int low, output int high);
    low = 15;
    high = 0;
    repeat (windows * WINDOW) begin
      @(posedge REF);
      #0.1;
      if (DAC < low) low = DAC;
      if (DAC > high) high = DAC;
    end
  endtask

  // Wait until the tracked code stays on taps 7 and 8 for four windows
  task automatic wait_centred(input real limit_ns, output bit centred);
    realtime start;
    int      low, high;
    start = $realtime;
    centred = 1'b0;
    while (!centred && $realtime - start < limit_ns) begin
      tracked_span(4, low, high);
      centred = low >= 7 && high <= 8;
    end
  endtask

  // Drift the tank until TRK_LIMIT is set
  task automatic push_to_limit(input real mhz_per_us, input real limit_ns, output bit limited);
    realtime start;
    int      status;
    start = $realtime;
    status = 0;
    drift_rate = mhz_per_us * 1e3;
    while (!status[6] && $realtime - start < limit_ns) begin
      wait_cycles(WINDOW);
      read_reg(1, status);
    end
    drift_rate = 0.0;
    limited = status[6];
  endtask

  task automatic case_tracking(input bit upward);
    bit  locked, centred;
    int  status, start_code, low, high, moved, wrong_steps, code_read;
    real ramp_mhz_per_us;
    if (upward) begin_case("tracking_up_as_the_tank_slows");
    else        begin_case("tracking_down_as_the_tank_speeds_up");
    lock_centred(TRK_MID, locked);
    expect_that(locked, "no first lock");
    write_reg(11, TRK_WINDOWS);

    // Centred, the tracker keeps still
    tracked_span(16, low, high);
    expect_that(low == 7 && high == 8, $sformatf("tracked code %0d to %0d before the drift", low, high));
    expect_that(TRK == TRK_MID, $sformatf("TRK %0d before the drift", TRK));
    start_code = TRK;

    // Drift 10 MHz over 40 us
    ramp_mhz_per_us = upward ? -0.25 : 0.25;
    drift_rate = ramp_mhz_per_us * 1e3;
    #40000;
    drift_rate = 0.0;
    wait_centred(250000.0, centred);
    tracked_span(8, low, high);
    moved = TRK - start_code;
    wrong_steps = upward ? trk_steps_down : trk_steps_up;
    read_reg(1, status);
    read_reg(10, code_read);

    // The dead band leaves 3 to 5 codes of 2.5 MHz for 10 MHz
    expect_that(centred && low >= 7 && high <= 8, $sformatf("tracked code %0d to %0d after the drift", low, high));
    if (upward) expect_that(moved >= 3 && moved <= 5, $sformatf("TRK rose %0d codes for a 10 MHz fall", moved));
    else        expect_that(moved <= -3 && moved >= -5, $sformatf("TRK fell %0d codes for a 10 MHz rise", -moved));
    expect_that(trk_jumps == 0, $sformatf("TRK jumped %0d times", trk_jumps));
    expect_that(wrong_steps == 0, $sformatf("%0d steps the wrong way", wrong_steps));
    expect_that(shortest_step_gap >= TRK_WINDOWS * WINDOW * T_REF - 0.01,
                $sformatf("steps %0.2f us apart at TRKCFG %0d", shortest_step_gap / 1000.0, TRK_WINDOWS));
    expect_that(LOCK && lock_falls == 0 && !status[1], $sformatf("lock lost while tracking: LOCK %b, %0d falls, STATUS 0x%02h", LOCK, lock_falls, status));
    expect_that(!status[6], "TRK_LIMIT set inside the range");
    expect_that(code_read == TRK, $sformatf("TRK register %0d, pins %0d", code_read, TRK));
    $display("  TRK %0d to %0d, %0d steps up, %0d down, at least %0.2f us apart, tracked code %0d to %0d", start_code, TRK,
             trk_steps_up, trk_steps_down, shortest_step_gap / 1000.0, low, high);
    end_case();
  endtask

  task automatic case_tracking_limit(input bit top);
    bit locked, limited;
    int status, edge_code, end_code, low, high, changes;
    if (top) begin_case("tracking_limit_at_code_127");
    else     begin_case("tracking_limit_at_code_0");
    edge_code = top ? 126 : 1;
    end_code = top ? 127 : 0;
    lock_centred(edge_code, locked);
    expect_that(locked, "no first lock");
    expect_that(TRK == edge_code, $sformatf("TRK %0d after the override was cleared, %0d written", TRK, edge_code));
    write_reg(11, TRK_WINDOWS);

    // Push the tracker against its end
    push_to_limit(top ? -0.15 : 0.15, 200000.0, limited);
    expect_that(limited, "TRK_LIMIT not set");
    expect_that(TRK == end_code, $sformatf("TRK_LIMIT set at TRK %0d", TRK));

    // Keep drifting a little, then hold
    drift_rate = (top ? -0.15 : 0.15) * 1e3;
    #5000;
    drift_rate = 0.0;
    changes = trk_steps_up + trk_steps_down + trk_jumps;
    tracked_span(40, low, high);
    read_reg(1, status);
    expect_that(TRK == end_code, $sformatf("TRK %0d past the end", TRK));
    expect_that(trk_steps_up + trk_steps_down + trk_jumps == changes, "TRK moved at its end");
    expect_that(trk_jumps == 0, "TRK wrapped or jumped");
    expect_that(status[6], "TRK_LIMIT did not stay set");
    expect_that(low >= 1 && high <= 14, $sformatf("tracked code %0d to %0d", low, high));
    if (top) expect_that(low >= 8, $sformatf("tracked code %0d to %0d, not above the centre", low, high));
    else     expect_that(high <= 7, $sformatf("tracked code %0d to %0d, not below the centre", low, high));
    expect_that(LOCK && lock_falls == 0 && !status[1], "lock lost at the end of the range");
    $display("  TRK %0d, tracked code %0d to %0d, drift %0.1f MHz", TRK, low, high, drift_hz / 1e6);
    end_case();
  endtask

  task automatic case_search_from_end(input bit top);
    bit      locked, reached, limited;
    int      status, end_code;
    realtime entered, jumped, first_count;
    if (top) begin_case("search_from_trk_127");
    else     begin_case("search_from_trk_0");
    end_code = top ? 127 : 0;
    lock_centred(end_code, locked);
    expect_that(locked && TRK == end_code, $sformatf("no lock with TRK at %0d", end_code));

    if (top) begin
      // Set TRK_LIMIT, then rerun the search through a tracked code of 15
      write_reg(11, TRK_WINDOWS);
      push_to_limit(-0.15, 200000.0, limited);
      expect_that(limited, "TRK_LIMIT not set before the search");
      drift_hz = drift_hz - 40e6;
      wait_state(PRECHARGE, 20000.0, reached);
    end else begin
      // Restart the sequence through EN
      write_reg(0, 8'h10);
      wait_cycles(4);
      write_reg(0, 8'h11);
      wait_state(PRECHARGE, 2000.0, reached);
    end
    entered = $realtime;
    expect_that(reached, "no search started");
    wait_cycles(2);
    expect_that(TRK == TRK_MID && TRK_BYPASS, $sformatf("TRK %0d, bypass %b after the search started", TRK, TRK_BYPASS));
    expect_that(trk_changed > entered - T_REF && trk_changed - entered < 2 * T_REF,
                $sformatf("TRK returned %0.1f ns after PRECHARGE began", trk_changed - entered));
    jumped = trk_changed;
    read_reg(1, status);
    if (top) expect_that(status[6] && status[1], $sformatf("STATUS 0x%02h as the search started, TRK_LIMIT and LOL expected", status[7:0]));
    else     expect_that(!status[6], "TRK_LIMIT set without reaching an end");

    // No count before the hold ends
    wait_state(SEARCH, 4000.0, reached);
    expect_that(reached, "no count after PRECHARGE");
    expect_that(!TRK_BYPASS, $sformatf("search began %0.1f ns after the jump, with the bypass closed", $realtime - jumped));
    while (TRK_BYPASS) @(posedge REF);
    expect_that(near(bypass_fell - jumped, HOLD_CYCLES * T_REF, 0.01),
                $sformatf("bypass held %0.1f ns after the jump", bypass_fell - jumped));
    first_count = count_started;
    expect_that(first_count > bypass_fell, $sformatf("count began %0.1f ns after the bypass opened",
                first_count - bypass_fell));
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after the search");
    if (locked) check_locked("relocked");
    expect_that(TRK == TRK_MID, $sformatf("TRK %0d after the search", TRK));

    // TRK_LIMIT outlives the search and the new lock, and only its own bit clears it
    if (top) begin
      read_reg(1, status);
      expect_that(status[6], "TRK_LIMIT lost by the new lock");
      write_reg(1, 8'h02);
      read_reg(1, status);
      expect_that(status[6] && !status[1], $sformatf("STATUS 0x%02h after clearing LOL", status[7:0]));
      write_reg(1, 8'h40);
      read_reg(1, status);
      expect_that(!status[6], "TRK_LIMIT not cleared by a STATUS write of bit 6");
    end
    $display("  bypass %0.2f us from the jump, count %0.1f ns after it opened, band %0d", (bypass_fell - jumped) / 1000.0,
             first_count - bypass_fell, BANK);
    end_case();
  endtask

  task automatic case_standby_during_count();
    bit      locked, reached, centred, moved_in_standby;
    int      held, streak_at_entry, moved, low, high;
    realtime start, fell, first_step;
    begin_case("standby_during_tracker_count");
    lock_centred(TRK_MID, locked);
    expect_that(locked, "no first lock");
    write_reg(11, TRK_WINDOWS);

    // Enter standby three windows into a count above the centre
    drift_hz = -6e6;
    start = $realtime;
    while (dut.track.streak < 3 && $realtime - start < 20000.0) @(posedge REF);
    streak_at_entry = dut.track.streak;
    held = TRK;
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    expect_that(reached, "standby not entered");
    expect_that(streak_at_entry == 3 && dut.track.streak_above, $sformatf("standby entered at a count of %0d", streak_at_entry));
    expect_that(!TRK_BYPASS, "bypass closed in standby");

    // Drift further while asleep
    drift_hz = -12e6;
    watch_standby(300, held, moved_in_standby);
    expect_that(!moved_in_standby, "TRK moved or the bypass closed in standby");

    // Wake, relock, then re-centre with a count started afresh
    @(posedge REF);
    #2.2;
    STANDBY = 1'b0;
    fell = $realtime;
    wait_state(ACQUIRE, 1000.0, reached);
    expect_that(reached && TRK == held, $sformatf("TRK %0d at wake, %0d held", TRK, held));
    wait_lock(10000.0, locked);
    expect_that(locked, "no lock after wake");
    start = $realtime;
    while (TRK == held && $realtime - start < 100000.0) @(posedge REF);
    first_step = $realtime;
    expect_that(first_step - start >= TRK_WINDOWS * WINDOW * T_REF,
                $sformatf("first step %0.2f us after LOCK, before %0d new windows", (first_step - start) / 1000.0, TRK_WINDOWS));
    wait_centred(300000.0, centred);
    tracked_span(4, low, high);
    moved = TRK - held;

    // The dead band leaves 4 to 6 codes of 2.5 MHz for 12 MHz
    expect_that(centred, $sformatf("tracked code %0d to %0d, not re-centred", low, high));
    expect_that(moved >= 4 && moved <= 6, $sformatf("TRK rose %0d codes for 12 MHz", moved));
    expect_that(trk_jumps == 0 && trk_steps_down == 0, "TRK did not step up alone");
    $display("  count %0d at standby, first step %0.2f us after LOCK, TRK %0d to %0d", streak_at_entry,
             (first_step - start) / 1000.0, held, TRK);
    end_case();
  endtask

  task automatic case_standby_during_hold();
    bit      locked, reached, moved_in_standby, centred;
    int      code_read;
    realtime start, fell;
    begin_case("standby_during_bypass_hold");
    lock_centred(TRK_MID, locked);
    expect_that(locked, "no first lock");
    write_reg(11, TRK_WINDOWS);

    // Jump by an override, then sleep 100 cycles into the hold
    write_reg(10, 66);
    read_reg(10, code_read);
    expect_that(TRK == TRK_MID && code_read == TRK_MID, $sformatf("TRK %0d, register %0d before TRK_OVR", TRK, code_read));
    write_reg(0, 8'h51);
    wait_cycles(100);
    expect_that(TRK == 66 && TRK_BYPASS, "no override jump");
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    expect_that(reached && !TRK_BYPASS && TRK == 66, "bypass still closed in standby");
    watch_standby(100, 7'd66, moved_in_standby);
    expect_that(!moved_in_standby, "TRK moved or the bypass closed in standby");

    // The whole hold runs again from the wake
    @(posedge REF);
    #3.1;
    STANDBY = 1'b0;
    fell = $realtime;
    wait_state(WAKE, 100.0, reached);
    wait_cycles(2);
    expect_that(TRK_BYPASS, "hold did not restart at wake");
    expect_that(bypass_rose > fell && bypass_rose - fell < 6 * T_REF,
                $sformatf("bypass closed %0.1f ns after STANDBY fell", bypass_rose - fell));
    start = $realtime;
    while (TRK_BYPASS && $realtime - start < 4000.0) @(posedge REF);
    #0.1;
    expect_that(near(bypass_fell - bypass_rose, HOLD_CYCLES * T_REF, 0.01),
                $sformatf("bypass closed %0.1f ns after wake", bypass_fell - bypass_rose));
    wait_lock(10000.0, locked);
    expect_that(locked, "no lock after the first wake");

    // An override written in standby waits for the wake
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    write_reg(10, 62);
    wait_cycles(50);
    read_reg(10, code_read);
    expect_that(TRK == 66 && code_read == 66 && !TRK_BYPASS, $sformatf("TRK %0d in standby after a write of 62", TRK));
    @(posedge REF);
    #1.3;
    STANDBY = 1'b0;
    wait_state(WAKE, 100.0, reached);
    wait_cycles(2);
    expect_that(TRK == 62 && TRK_BYPASS, $sformatf("TRK %0d, bypass %b after wake", TRK, TRK_BYPASS));
    wait_cycles(HOLD_CYCLES + 4);
    expect_that(near(bypass_fell - trk_changed, HOLD_CYCLES * T_REF, 0.01),
                $sformatf("bypass held %0.1f ns after the deferred jump", bypass_fell - trk_changed));
    wait_lock(10000.0, locked);
    expect_that(locked, "no lock after the second wake");

    // Back to tracking, one or two steps up from 5 MHz above the centre
    clear_trk_counts();
    write_reg(0, 8'h11);
    wait_centred(150000.0, centred);
    expect_that(centred && TRK >= 63 && TRK <= 65, $sformatf("TRK %0d after tracking resumed", TRK));
    expect_that(trk_jumps == 0 && trk_steps_down == 0, "TRK did not step up alone");
    end_case();
  endtask

  // Standby in the reset's hold, on the path that reruns the search at wake
  task automatic case_standby_during_reset_hold();
    bit      locked, reached;
    int      status;
    realtime fell, first_count;
    begin_case("standby_during_reset_hold");
    restart(TT);
    wait_state(PRECHARGE, 2000.0, reached);
    wait_cycles(140);
    expect_that(reached && TRK_BYPASS && state_now() == PRECHARGE, "reset hold over before standby");
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    read_reg(1, status);
    expect_that(reached && !TRK_BYPASS, "bypass still closed in standby");
    expect_that(!status[3], "CAL_DONE set before any search");
    wait_cycles(100);

    // Wake into bias, and count only once a whole new hold has run
    @(posedge REF);
    #4.4;
    STANDBY = 1'b0;
    fell = $realtime;
    wait_state(BIAS, 100.0, reached);
    expect_that(reached, "wake did not restart from bias");
    wait_state(SEARCH, 6000.0, reached);
    expect_that(reached, "no search after wake");
    first_count = count_started;
    expect_that(!TRK_BYPASS, $sformatf("search began %0.1f ns after wake, with the bypass closed", $realtime - fell));
    expect_that(bypass_rose > fell && bypass_rose - fell < 6 * T_REF,
                $sformatf("bypass closed %0.1f ns after STANDBY fell", bypass_rose - fell));
    expect_that(near(bypass_fell - bypass_rose, HOLD_CYCLES * T_REF, 0.01),
                $sformatf("bypass closed %0.1f ns after wake", bypass_fell - bypass_rose));
    expect_that(first_count > bypass_fell, $sformatf("count began %0.1f ns after the bypass opened",
                first_count - bypass_fell));
    wait_lock(45000.0, locked);
    expect_that(locked, "no lock after the search");
    if (locked) check_locked("");
    $display("  bypass closed %0.1f ns after STANDBY fell for %0.2f us, count %0.1f ns after it opened", bypass_rose - fell,
             (bypass_fell - bypass_rose) / 1000.0, first_count - bypass_fell);
    end_case();
  endtask

  // Rising REF edges, counted from STANDBY's fall, on which the wake's pins change. The release
  // edge is the rising edge whose following falling edge raised PFD_RSTN.
  int wake_vco_edge, wake_div_edge, wake_release_edge, bypass_close_edge, bypass_open_edge, wake_bypass_changes;
  bit bypass_at_release;

  task automatic follow_wake(input int edges);
    int changes_before;
    wake_vco_edge = 0;
    wake_div_edge = 0;
    wake_release_edge = 0;
    bypass_close_edge = 0;
    bypass_open_edge = 0;
    bypass_at_release = 1'b0;
    changes_before = bypass_changes;
    for (int k = 1; k <= edges; k++) begin
      @(posedge REF);
      #0.1;
      if (VCO_EN && wake_vco_edge == 0) wake_vco_edge = k;
      if (DIV_RSTN && wake_div_edge == 0) wake_div_edge = k;
      if (TRK_BYPASS && bypass_close_edge == 0) bypass_close_edge = k;
      if (!TRK_BYPASS && bypass_close_edge != 0 && bypass_open_edge == 0) bypass_open_edge = k;
      @(negedge REF);
      #0.1;
      if (PFD_RSTN && wake_release_edge == 0) begin
        wake_release_edge = k;
        bypass_at_release = TRK_BYPASS;
      end
    end
    wake_bypass_changes = bypass_changes - changes_before;
    $display("  VCO_EN on edge %0d, TRK_BYPASS closed on edge %0d and opened on edge %0d, div8 on edge %0d, PFD after edge %0d",
             wake_vco_edge, bypass_close_edge, bypass_open_edge, wake_div_edge, wake_release_edge);
  endtask

  // Check a wake whose bypass closes with the enables and opens with div8
  task automatic expect_wake_bypass(input string label);
    expect_that(wake_vco_edge == 4 && bypass_close_edge == 4,
                $sformatf("%s VCO_EN on edge %0d, bypass closed on edge %0d", label, wake_vco_edge, bypass_close_edge));
    expect_that(wake_div_edge == 48 && wake_release_edge == 48,
                $sformatf("%s div8 on edge %0d, PFD after edge %0d", label, wake_div_edge, wake_release_edge));
    expect_that(bypass_open_edge == 48 && wake_bypass_changes == 2,
                $sformatf("%s bypass opened on edge %0d after %0d changes", label, bypass_open_edge, wake_bypass_changes));
    expect_that(!bypass_at_release, {label, " bypass closed at the PFD release"});
    expect_that(near(bypass_fell, div_released, 0.01),
                $sformatf("%s bypass opened %0.3f ns from div8", label, bypass_fell - div_released));
    expect_that(dut.track.hold == 0, {label, " the wake left a hold running"});
  endtask

  // TRK_BYPASS through a wake with no hold running
  task automatic case_wake_bypass(input real offset);
    bit      locked, reached;
    int      held_bank, held_dac, held_trk;
    realtime fell;
    begin_case($sformatf("standby_wake_trk_bypass_%0.1f_ns_after_ref", offset));
    cold_start(TT, locked);
    expect_that(locked, "no first lock");
    held_bank = BANK;
    held_dac = DAC;
    held_trk = TRK;
    expect_that(!TRK_BYPASS && dut.track.hold == 0, "a hold still running in lock");
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(50);
    expect_that(reached && !TRK_BYPASS, "bypass closed in standby");

    // Wake at the given offset from a rising REF edge
    @(posedge REF);
    #(offset);
    STANDBY = 1'b0;
    fell = $realtime;
    follow_wake(52);
    expect_wake_bypass("wake");
    expect_that(TRK == held_trk, $sformatf("TRK %0d after wake, %0d held", TRK, held_trk));
    check_wake("wake", fell, held_bank, held_dac);
    expect_that(bypass_rose < div_released, $sformatf("bypass closed again %0.1f ns after the release", bypass_rose - div_released));
    end_case();
  endtask

  // A hold cut short by standby runs in full from the wake, across the wake's own bypass
  task automatic case_wake_after_cut_hold();
    bit      locked, reached;
    realtime fell;
    begin_case("standby_wake_after_cut_hold");
    lock_centred(TRK_MID, locked);
    expect_that(locked, "no first lock");
    write_reg(10, 66);
    write_reg(0, 8'h51);
    wait_cycles(100);
    expect_that(TRK == 66 && TRK_BYPASS, "no override jump");
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(50);
    expect_that(reached && !TRK_BYPASS, "bypass closed in standby");

    // Wake and follow the bypass to the end of the reloaded hold
    @(posedge REF);
    #2.6;
    STANDBY = 1'b0;
    fell = $realtime;
    follow_wake(4 + HOLD_CYCLES + 6);
    expect_that(wake_vco_edge == 4 && bypass_close_edge == 4,
                $sformatf("VCO_EN on edge %0d, bypass closed on edge %0d", wake_vco_edge, bypass_close_edge));
    expect_that(wake_div_edge == 48 && wake_release_edge == 48,
                $sformatf("div8 on edge %0d, PFD after edge %0d", wake_div_edge, wake_release_edge));
    expect_that(bypass_at_release, "bypass open at the PFD release with the hold running");
    expect_that(bypass_open_edge == 4 + HOLD_CYCLES && wake_bypass_changes == 2,
                $sformatf("bypass opened on edge %0d after %0d changes", bypass_open_edge, wake_bypass_changes));
    expect_that(TRK == 66, $sformatf("TRK %0d after wake", TRK));
    wait_lock(10000.0, locked);
    expect_that(locked, "no lock after wake");
    end_case();
  endtask

  // Standby in the wake, with and without a reloaded hold
  task automatic case_standby_during_wake();
    bit      locked, reached, changed;
    int      held_bank, held_dac;
    realtime fell;
    begin_case("standby_during_wake");
    lock_centred(TRK_MID, locked);
    expect_that(locked, "no first lock");
    held_bank = BANK;
    held_dac = DAC;
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(20);

    // Sleep again 20 cycles into the wake
    @(posedge REF);
    #1.4;
    STANDBY = 1'b0;
    wait_state(WAKE, 100.0, reached);
    wait_cycles(20);
    expect_that(reached && state_now() == WAKE && TRK_BYPASS, "bypass open in the wake");
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    expect_that(reached && gated() && !TRK_BYPASS, "bypass still closed in standby");
    expect_that(dut.track.hold == 0, $sformatf("standby in the wake loaded a hold of %0d", dut.track.hold));
    watch_standby(100, TRK_MID, changed);
    expect_that(!changed, "TRK moved or the bypass closed in standby");

    // The next wake closes the bypass for the wake alone
    @(posedge REF);
    #5.0;
    STANDBY = 1'b0;
    fell = $realtime;
    follow_wake(52);
    expect_wake_bypass("second wake");
    check_wake("second wake", fell, held_bank, held_dac);

    // Cut a hold short, then sleep again in the wake, and the hold still runs in full
    write_reg(10, 66);
    write_reg(0, 8'h51);
    wait_cycles(100);
    expect_that(TRK == 66 && TRK_BYPASS, "no override jump");
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(20);
    @(posedge REF);
    #3.7;
    STANDBY = 1'b0;
    wait_state(WAKE, 100.0, reached);
    wait_cycles(20);
    STANDBY = 1'b1;
    wait_state(IN_STANDBY, 100.0, reached);
    wait_cycles(2);
    expect_that(reached && !TRK_BYPASS && dut.track.hold == HOLD_CYCLES,
                $sformatf("bypass %b, hold %0d in standby after a cut hold", TRK_BYPASS, dut.track.hold));
    @(posedge REF);
    #6.1;
    STANDBY = 1'b0;
    follow_wake(4 + HOLD_CYCLES + 6);
    expect_that(bypass_close_edge == 4 && bypass_open_edge == 4 + HOLD_CYCLES && bypass_at_release,
                $sformatf("hold ran from edge %0d to edge %0d after the last wake", bypass_close_edge, bypass_open_edge));
    wait_lock(10000.0, locked);
    expect_that(locked, "no lock after the last wake");
    end_case();
  endtask

  task automatic case_override_during_tracking();
    bit      locked, centred, counted;
    int      low, high, code_read, control;
    realtime jumped;
    begin_case("override_during_tracking");
    lock_centred(TRK_MID, locked);
    expect_that(locked, "no first lock");
    write_reg(11, TRK_WINDOWS);

    // Jump up three codes, so VCTRL falls below the centre
    write_reg(10, 67);
    write_reg(0, 8'h51);
    wait_cycles(1);
    expect_that(TRK == 67 && TRK_BYPASS, $sformatf("TRK %0d, bypass %b after the override", TRK, TRK_BYPASS));
    jumped = trk_changed;
    expect_that(jumped - write_edge <= 2 * T_REF, $sformatf("TRK followed %0.1f ns after the write", jumped - write_edge));

    // The tracker counts no window while TRK_OVR is set
    counted = 1'b0;
    repeat (16 * WINDOW) begin
      @(posedge REF);
      #0.1;
      if (dut.track.streak != 0) counted = 1'b1;
    end
    tracked_span(4, low, high);
    expect_that(!counted, "tracker counted windows with TRK_OVR set");
    expect_that(high <= 7, $sformatf("tracked code %0d to %0d, not below the centre", low, high));
    expect_that(TRK == 67, $sformatf("TRK %0d with TRK_OVR set", TRK));
    expect_that(near(bypass_fell - jumped, HOLD_CYCLES * T_REF, 0.01),
                $sformatf("bypass held %0.1f ns after the jump", bypass_fell - jumped));

    // Each write jumps and restarts the hold
    write_reg(10, 66);
    wait_cycles(1);
    expect_that(TRK == 66 && TRK_BYPASS, $sformatf("TRK %0d after a write of 66", TRK));
    wait_cycles(100);
    write_reg(10, 62);
    wait_cycles(1);
    jumped = trk_changed;
    expect_that(TRK == 62 && TRK_BYPASS, $sformatf("TRK %0d after a write of 62", TRK));
    wait_cycles(HOLD_CYCLES + 4);
    expect_that(near(bypass_fell - jumped, HOLD_CYCLES * T_REF, 0.01),
                $sformatf("bypass held %0.1f ns after the last jump", bypass_fell - jumped));
    wait_cycles(10 * WINDOW);
    read_reg(10, code_read);
    read_reg(0, control);
    expect_that(TRK == 62 && code_read == 62 && control == 8'h51, $sformatf("TRK %0d, register %0d, CTRL 0x%02h", TRK, code_read, control));

    // Clearing TRK_OVR keeps the code, and tracking goes on from it
    clear_trk_counts();
    write_reg(0, 8'h11);
    wait_cycles(2);
    expect_that(TRK == 62 && !TRK_BYPASS, $sformatf("TRK %0d, bypass %b as TRK_OVR was cleared", TRK, TRK_BYPASS));
    wait_centred(150000.0, centred);
    expect_that(centred, "tracker did not re-centre");
    expect_that(trk_jumps == 0 && trk_steps_up >= 1 && TRK >= 63 && TRK <= 65,
                $sformatf("TRK %0d after %0d steps up, %0d jumps", TRK, trk_steps_up, trk_jumps));
    expect_that(LOCK && lock_falls == 0, "lock lost");
    end_case();
  endtask

  // Reset in each tracker situation
  localparam int TRACK_IDLE = 0, TRACK_ABOVE = 1, TRACK_BELOW = 2, TRACK_HOLD = 3, TRACK_LIMIT = 4, TRACK_WAKE = 5;

  task automatic case_reset_tracker(input int situation);
    bit      locked, reached, limited;
    int      status, code_read, windows, control;
    realtime start, released;
    string   name;
    case (situation)
      TRACK_IDLE: name = "idle"; TRACK_ABOVE: name = "counting_above"; TRACK_BELOW: name = "counting_below";
      TRACK_HOLD: name = "bypass_hold"; TRACK_WAKE: name = "wake_bypass"; default: name = "at_limit";
    endcase
    begin_case({"reset_tracker_", name});
    case (situation)
      TRACK_IDLE: begin
        lock_centred(80, locked);
        write_reg(0, 8'h01);
        wait_cycles(4 * WINDOW);
        reached = locked && TRK == 80;
      end
      TRACK_ABOVE, TRACK_BELOW: begin
        lock_centred(TRK_MID, locked);
        write_reg(11, TRK_WINDOWS);
        drift_hz = situation == TRACK_ABOVE ? -10e6 : 10e6;
        start = $realtime;
        while (!(dut.track.streak >= 2 && dut.track.streak_above == (situation == TRACK_ABOVE))
               && $realtime - start < 20000.0) @(posedge REF);
        reached = locked && $realtime - start < 20000.0;
      end
      TRACK_HOLD: begin
        lock_centred(TRK_MID, locked);
        write_reg(10, 70);
        write_reg(0, 8'h51);
        wait_cycles(60);
        reached = locked && TRK_BYPASS && TRK == 70;
      end
      TRACK_WAKE: begin
        lock_centred(TRK_MID, locked);
        STANDBY = 1'b1;
        wait_state(IN_STANDBY, 100.0, reached);
        wait_cycles(20);
        STANDBY = 1'b0;
        wait_state(WAKE, 100.0, reached);
        wait_cycles(20);
        reached = locked && reached && state_now() == WAKE && TRK_BYPASS && dut.track.hold == 0;
      end
      default: begin
        lock_centred(127, locked);
        write_reg(11, TRK_WINDOWS);
        push_to_limit(-0.15, 200000.0, limited);
        reached = locked && limited;
      end
    endcase
    expect_that(reached, "tracker situation never reached");

    // Assert reset mid-cycle and look at once
    drift_rate = 0.0;
    #1.9;
    RST_N = 1'b0;
    #0.5;
    expect_that(TRK === 7'd64 && TRK_BYPASS === 1'b1, $sformatf("TRK %0d, bypass %b in reset", TRK, TRK_BYPASS));
    read_reg(1, status);
    read_reg(10, code_read);
    read_reg(11, windows);
    read_reg(0, control);
    expect_that(status == 0 && code_read == 64 && windows == 128 && control == 8'h11,
                $sformatf("STATUS 0x%02h, TRK %0d, TRKCFG %0d, CTRL 0x%02h in reset", status, code_read, windows, control));
    wait_cycles(3);
    #1.3;
    RST_N = 1'b1;
    released = $realtime;

    // The bypass stays closed for the hold after release, and the search waits for it
    wait_cycles(4);
    expect_that(TRK == TRK_MID && TRK_BYPASS, "bypass open just after reset");
    wait_state(SEARCH, 4000.0, reached);
    expect_that(reached, "no search after reset");
    expect_that(!TRK_BYPASS, $sformatf("search began %0.1f ns after reset, with the bypass closed", $realtime - released));
    while (TRK_BYPASS) @(posedge REF);
    expect_that(bypass_fell - released >= HOLD_CYCLES * T_REF && bypass_fell - released <= (HOLD_CYCLES + 3) * T_REF,
                $sformatf("bypass opened %0.1f ns after reset", bypass_fell - released));
    expect_that(count_started > bypass_fell, "count began with the bypass closed");
    end_case();
  endtask

  task automatic case_tracker_registers();
    bit locked, limited;
    int status, code_read, windows, control;
    begin_case("register_tracker_fields");
    restart(TT);
    place_target(band_hz(CENTRE_BAND, CENTRE_VCTRL));
    wait_cycles(4);
    read_reg(10, code_read);
    read_reg(11, windows);
    read_reg(0, control);
    read_reg(1, status);
    expect_that(code_read == 64 && windows == 128 && control == 8'h11 && !status[6],
                $sformatf("after reset TRK %0d, TRKCFG %0d, CTRL 0x%02h, STATUS 0x%02h", code_read, windows, control, status));

    // Read-back, TRKCFG at both ends of its range
    write_reg(11, 8'd96);
    read_reg(11, windows);
    read_reg(1, status);
    expect_that(windows == 96 && !status[5], $sformatf("TRKCFG read %0d, STATUS 0x%02h after a write of 96", windows, status[7:0]));
    write_reg(11, 8'hFF);
    read_reg(11, windows);
    expect_that(windows == 255, $sformatf("TRKCFG read %0d after a write of 255", windows));
    write_reg(10, 8'h23);
    read_reg(10, code_read);
    expect_that(code_read == 64 && TRK == 64, $sformatf("TRK read %0d with TRK_OVR clear", code_read));
    write_reg(0, 8'h51);
    read_reg(0, control);
    read_reg(10, code_read);
    expect_that(control == 8'h51 && code_read == 8'h23 && TRK == 8'h23,
                $sformatf("CTRL 0x%02h, TRK read %0d with TRK_OVR set", control, code_read));

    // Bad values
    write_reg(1, 8'h20);
    write_reg(10, 8'hA3);
    read_reg(1, status);
    read_reg(10, code_read);
    expect_that(status[5] && code_read == 8'h23 && TRK == 8'h23, "TRK write with bit 7 set was taken");
    write_reg(1, 8'h20);
    write_reg(11, 8'h00);
    read_reg(1, status);
    read_reg(11, windows);
    expect_that(status[5] && windows == 255, "TRKCFG write of 0 was taken");
    write_reg(1, 8'h20);
    write_reg(11, 8'd95);
    read_reg(1, status);
    read_reg(11, windows);
    expect_that(status[5] && windows == 255, $sformatf("TRKCFG read %0d, STATUS 0x%02h after a write of 95", windows, status[7:0]));
    write_reg(1, 8'h20);
    write_reg(0, 8'hD1);
    read_reg(1, status);
    read_reg(0, control);
    expect_that(status[5] && control == 8'h51, "CTRL write with bit 7 set was taken");
    write_reg(1, 8'h20);
    read_reg(1, status);
    expect_that(!status[5], "REG_ERR did not clear");

    // Set TRK_LIMIT at code 127, then clear it by a write
    write_reg(10, 127);
    drift_hz = -(127 - TRK_MID) * TRK_HZ_PER_CODE;
    wait_lock(45000.0, locked);
    expect_that(locked && TRK == 127, "no lock with TRK at 127");
    write_reg(11, TRK_WINDOWS);
    write_reg(0, 8'h11);
    push_to_limit(-0.15, 200000.0, limited);
    expect_that(limited, "TRK_LIMIT not set");

    // Stop the tracker so that the flag is not set again
    write_reg(0, 8'h01);
    write_reg(1, 8'h22);
    read_reg(1, status);
    expect_that(status[6], "TRK_LIMIT cleared by a STATUS write without bit 6");
    write_reg(1, 8'h40);
    read_reg(1, status);
    expect_that(!status[6], "TRK_LIMIT not cleared by a STATUS write of bit 6");
    end_case();
  endtask

  // Pick cases by name prefix with +only=NAME while working on one
  string only = "";

  function automatic bit selected(input string name);
    if (only.len() == 0) return 1'b1;
    if (name.len() < only.len()) return 1'b0;
    return name.substr(0, only.len() - 1) == only;
  endfunction

  // Run every case
  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("only=%s", only)) only = "";
    $display("logic bench: %0d corners", CORNERS);
    if (selected("cold_start")) begin
      case_cold_start(TT);
      case_cold_start(SS_HOT);
      case_cold_start(FF_COLD);
      case_cold_start_after_standby();
      case_cold_start_after_enable();
      case_cold_start_reset_precharge();
    end
    if (selected("target")) begin
      case_out_of_range(1'b1);
      case_out_of_range(1'b0);
      case_band0_upper_half();
      case_boundary(0, 1'b0);
      case_boundary(7, 1'b0);
      case_boundary(14, 1'b0);
      case_boundary(8, 1'b1);
    end
    if (selected("slipping")) case_slipping_loop();
    if (selected("drifted")) case_drifted_lock_point();
    if (selected("code_at_end")) case_rail_before_lock();
    if (selected("standby")) begin
      case_standby(0.4);
      case_standby(7.6);
      case_standby_register();
      case_standby_during_search();
      case_standby_during_count();
      case_standby_during_hold();
      case_standby_during_reset_hold();
      case_wake_bypass(0.4);
      case_wake_bypass(7.6);
      case_wake_after_cut_hold();
      case_standby_during_wake();
    end
    if (selected("register")) begin
      case_writes_during_search();
      case_writes_during_standby();
      case_tracker_registers();
    end
    if (selected("count")) case_count_read_across_count_end();
    if (selected("gain")) begin
      case_gain_order(1.45, 0.6);
      case_gain_order(0.6, 1.45);
      case_gain_out_of_range(0.3);
      case_gain_out_of_range(-0.5);
    end
    if (selected("tracking")) begin
      case_tracking(1'b1);
      case_tracking(1'b0);
      case_tracking_limit(1'b1);
      case_tracking_limit(1'b0);
    end
    if (selected("search_from")) begin
      case_search_from_end(1'b1);
      case_search_from_end(1'b0);
    end
    if (selected("override")) case_override_during_tracking();
    if (selected("reset")) begin
      for (int target = OFF; target <= WAKE; target++) case_reset_in(target);
      for (int situation = TRACK_IDLE; situation <= TRACK_WAKE; situation++) case_reset_tracker(situation);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("logic bench finished");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #20ms;
    $display("FAIL bench_time_limit: still running at 20 ms of simulated time");
    $display("cases = %0d", cases + 1);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

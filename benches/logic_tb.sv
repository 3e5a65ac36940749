`timescale 1ps/1fs
module logic_tb;

  // STATE CODES
  localparam int START = 0;
  localparam int SEARCH = 1;
  localparam int REACH = 2;
  localparam int TRIM = 3;
  localparam int CLOSE = 4;
  localparam int ACQUIRE = 5;
  localparam int LOCKED = 6;
  localparam int CHECK = 7;
  localparam int STANDBY = 8;
  localparam int WAKE = 9;
  localparam int FAIL = 10;

  // REGISTERS
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_BAND = 4'h1;
  localparam logic [3:0] ADDR_TRIM = 4'h2;
  localparam logic [3:0] ADDR_STATUS = 4'h3;
  localparam logic [3:0] ADDR_STATE = 4'h4;
  localparam logic [3:0] ADDR_COUNT_SEARCH = 4'h5;
  localparam logic [3:0] ADDR_COUNT_LOW = 4'h6;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'h7;
  localparam logic [3:0] ADDR_TRIM_MAP = 4'h8;
  localparam logic [3:0] ADDR_ICP = 4'h9;
  localparam logic [3:0] ADDR_COUNT_TOP = 4'hA;
  localparam logic [3:0] ADDR_CLASS = 4'hB;

  localparam real REFERENCE_HZ = 250e6;
  localparam int  CLASS_RESET = 4;

  `include "model_device.svh"

  // BOOKKEEPING
  string case_name;
  bit    trace;
  int    failures = 0;
  int    cycle = 0;
  int    released_at = 0;
  int    entries[11];
  int    previous_state = START;
  int    left_for_search = -1;
  int    closed_at = 0;
  int    settled_after = 0;
  int    locked_rises = 0;
  int    pfd_cycles = 0;
  int    unknown_cycles = 0;
  int    icp_mismatches = 0;
  logic  previous_locked = 1'b0;
  real   last_reference_edge = 0.0;
  logic [47:0] sampled;

  // REACH CHECK RECORD
  // Each pass's counts, band and decision, against the rule computed here from the logic's own counts
  int    reach_passes = 0;
  int    reach_steps = 0;
  int    reach_low[8];
  int    reach_high[8];
  int    reach_band[8];
  bit    reach_pending = 1'b0;
  bit    reach_was_stepped;

  // CLOSED-LOOP WINDOW RECORD
  // Each window's count and flags, and its decision against the rule computed here
  int    window_passes = 0;
  int    window_count[8];
  bit    window_coherent[8];
  int    window_state;
  bit    window_pending = 1'b0;
  int    failed_from = -1;

  function automatic logic [47:0] outputs();
    return {dut.therm, dut.trim, dut.icp, dut.m, dut.preset, dut.bias_en, dut.vco_en, dut.div_en,
            dut.cp_en, dut.pfd_en, dut.inj_en, dut.chk_en, dut.coh_clr, dut.sel, dut.div_rst,
            dut.locked, dut.cal_fail, dut.ratio_fail, reg_rdata};
  endfunction

  always @(posedge reference) begin
    cycle++;
    last_reference_edge = $realtime;
    if (rst_n) begin
      if (dut.control.state != previous_state) begin
        entries[dut.control.state]++;
        if (trace) $display("cycle %0d: state %0d to %0d, band %0d, trim %0d, class %0d", cycle - released_at,
                            previous_state, dut.control.state, dut.control.band, dut.trim, dut.control.gain_class);
        if (dut.control.state == SEARCH) left_for_search = previous_state;
        if (dut.control.state == FAIL) failed_from = previous_state;
        if (dut.control.state == CLOSE) begin
          closed_at = cycle;
          settled_after = cycle;
        end
      end
      if (dut.locked && !previous_locked) locked_rises++;
      if (reach_pending) check_reach_decision();
      if (window_pending) check_window_decision();
      if ((dut.control.state == CLOSE || dut.control.state == CHECK)
          && dut.control.timer == 9'(dut.control.CHECK_READ)) begin
        if (window_passes < 8) begin
          window_count[window_passes] = dut.control.measured;
          window_coherent[window_passes] = dut.control.coherent;
        end
        window_state = dut.control.state;
        if (trace) $display("cycle %0d: window in state %0d, count %0d against %0d, flags %b", cycle - released_at,
                            dut.control.state, dut.control.measured, window_target(), dut.control.coh_sync2);
        window_passes++;
        window_pending = 1'b1;
      end
      if (dut.control.state == REACH && dut.control.step == 3'd1
          && dut.control.timer == 9'(dut.control.REACH_CLOSE)) begin
        if (reach_passes < 8) begin
          reach_low[reach_passes] = dut.control.count_low;
          reach_high[reach_passes] = dut.control.measured;
          reach_band[reach_passes] = dut.control.band;
        end
        reach_was_stepped = dut.control.reach_stepped;
        if (trace) $display("cycle %0d: reach band %0d, counts %0d and %0d", cycle - released_at, dut.control.band,
                            dut.control.count_low, dut.control.measured);
        reach_passes++;
        reach_pending = 1'b1;
      end
      if (dut.pfd_en) pfd_cycles++;
      // A band step and a new class reach the pump together
      if (cycle > released_at + 3 && dut.icp !== dut.control.pump_code(dut.control.band, dut.control.gain_class)) begin
        if (icp_mismatches == 0)
          $display("icp %0d at band %0d class %0d, cycle %0d", dut.icp, dut.control.band, dut.control.gain_class,
                   cycle - released_at);
        icp_mismatches++;
      end
      sampled = outputs();
      if (cycle > released_at + 2 && (^sampled === 1'bx)) begin
        if (unknown_cycles == 0) $display("unknown outputs %b at cycle %0d", sampled, cycle);
        unknown_cycles++;
      end
    end
    previous_state = dut.control.state;
    previous_locked = dut.locked;
  end

  // Phase error over 20 ps restarts the settled count
  always @(dut.comparisons)
    if (dut.error_ps > 20.0 || dut.error_ps < -20.0) settled_after = cycle;

  // fb's first rising edge after each release of the divider
  real divider_released = -1.0;
  real first_feedback = -1.0;

  always @(negedge dut.div_rst) begin
    divider_released = $realtime;
    first_feedback = -1.0;
  end

  always @(posedge dut.fb)
    if (divider_released >= 0.0 && first_feedback < 0.0) first_feedback = $realtime;

  // HELPERS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("check failed: %s", what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge reference);
  endtask

  task automatic power_on();
    rst_n = 1'b0;
    cycles(4);
    @(negedge reference) rst_n = 1'b1;
    released_at = cycle;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge reference);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge reference);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge reference);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic wait_state(input int state, input int limit, output int took);
    took = 0;
    while (dut.control.state != state && took < limit) begin
      @(posedge reference);
      took++;
    end
  endtask

  task automatic wait_locked(input int limit, output int took);
    took = 0;
    while (!dut.locked && took < limit) begin
      @(posedge reference);
      took++;
    end
  endtask

  task automatic measure_vco(input int count, output real hz);
    real start_phase;
    real start_time;
    @(posedge reference);
    #2 start_phase = dut.vco_phase;
    start_time = $realtime;
    cycles(count);
    #2 hz = (dut.vco_phase - start_phase) / (($realtime - start_time) * 1e-12);
  endtask

  // MODEL EXPECTATIONS
  function automatic real curve_hz(input int band, input real vctrl);
    real offset;
    offset = vctrl - dut.vco.vdd / 2.0;
    return dut.vco.fastest_hz * (1.0 + dut.vco.drift) / ((1.0 + dut.vco.band_step) ** band)
           * (1.0 + dut.vco.gain * offset + dut.vco.curvature * offset * offset);
  endfunction

  // Reach counts: the model's VCO over the reach window at VCO / 8, with the pump's preset levels
  function automatic real reach_count(input int band, input bit high);
    real vctrl;
    vctrl = high ? dut.pump.vdd - dut.pump.preset_high_margin_v : dut.pump.preset_low_v;
    return curve_hz(band, vctrl) * dut.control.REACH_WINDOW / REFERENCE_HZ / 8.0;
  endfunction

  function automatic int reach_target();
    return 16 * (12 + dut.m);
  endfunction

  // Closed-loop window: 2N over 16 cycles, within an eighth of it
  function automatic int window_target();
    return 4 * (12 + dut.m);
  endfunction

  function automatic bit window_counted(input int count);
    return count >= window_target() - window_target() / 8 && count <= window_target() + window_target() / 8;
  endfunction

  // Gain class: how many thresholds 16 x difference meets against threshold x (12 + m)
  function automatic int gain_class(input int difference, input int m_code = dut.m);
    int met;
    met = 0;
    for (int k = 0; k < dut.control.CLASSES - 1; k++)
      if (16 * difference >= dut.control.GAIN_THRESHOLDS[(dut.control.CLASSES - 2 - k) * 8 +: 8] * (12 + m_code))
        met++;
    return met;
  endfunction

  // Lowest and highest class that the model's counts give when each count reads within one
  task automatic readable_classes(input int band, output int lowest, output int highest);
    real low;
    real high;
    low = reach_count(band, 1'b0);
    high = reach_count(band, 1'b1);
    lowest = gain_class(int'($ceil(high - 1.0)) - int'($floor(low + 1.0)));
    highest = gain_class(int'($floor(high + 1.0)) - int'($ceil(low - 1.0)));
  endtask

  // Both reach counts through the read port, low 8 bits and top bits
  task automatic read_counts(output int low, output int high);
    logic [7:0] low_bits;
    logic [7:0] high_bits;
    logic [7:0] top;
    read_register(ADDR_COUNT_LOW, low_bits);
    read_register(ADDR_COUNT_HIGH, high_bits);
    read_register(ADDR_COUNT_TOP, top);
    low = {top[1:0], low_bits};
    high = {top[5:4], high_bits};
  endtask

  // The decision after each high count: a difference below the minimum fails, then the reach test, then the class
  task automatic check_reach_decision();
    int last;
    int difference;
    int target;
    last = reach_passes - 1;
    reach_pending = 1'b0;
    if (last >= 8) return;
    difference = reach_high[last] - reach_low[last];
    target = reach_target();
    if (difference < dut.control.MINIMUM_DIFFERENCE) begin
      check(dut.control.state == FAIL && dut.cal_fail,
            $sformatf("count difference %0d at band %0d did not fail", difference, reach_band[last]));
    end else if (target < reach_low[last] || target > reach_high[last]) begin
      if (reach_was_stepped || (target < reach_low[last] && reach_band[last] == 15)
          || (target > reach_high[last] && reach_band[last] == 0)) begin
        check(dut.control.state == FAIL && dut.cal_fail,
              $sformatf("band %0d counts %0d to %0d against %0d did not fail", reach_band[last], reach_low[last],
                        reach_high[last], target));
      end else begin
        reach_steps++;
        check(dut.control.state == REACH
              && dut.control.band == 4'(reach_band[last] + (target < reach_low[last] ? 1 : -1)),
              $sformatf("band %0d counts %0d to %0d against %0d stepped to band %0d", reach_band[last],
                        reach_low[last], reach_high[last], target, dut.control.band));
      end
    end else begin
      check(dut.control.state == TRIM && dut.control.gain_class == 3'(gain_class(difference)),
            $sformatf("class %0d for a count difference of %0d", dut.control.gain_class, difference));
    end
  endtask

  // A window passes with a flag clear and the count within the tolerance; a failure reruns calibration once
  task automatic check_window_decision();
    int last;
    bit passed;
    last = window_passes - 1;
    window_pending = 1'b0;
    if (last >= 8) return;
    passed = window_coherent[last] && window_counted(window_count[last]);
    if (passed)
      check(dut.control.state == (window_state == CLOSE ? ACQUIRE : LOCKED),
            $sformatf("window count %0d, flags %b, passed to state %0d", window_count[last], window_coherent[last],
                      dut.control.state));
    else
      check((dut.control.state == SEARCH || (dut.control.state == FAIL && dut.ratio_fail))
            && dut.control.count_failed == !window_counted(window_count[last]),
            $sformatf("window count %0d, flags %b, failed to state %0d", window_count[last], window_coherent[last],
                      dut.control.state));
  endtask

  // Codes that lock at mid-window by the divider's equations; codes within half a percent of an edge are unsure.
  task automatic expected_trim(output logic [7:0] map, output logic [7:0] unsure);
    real offset;
    real limit;
    real share;
    for (int code = 0; code < 8; code++) begin
      offset = dut.divider.mismatch + dut.divider.trim_step * (code - 3.5)
               + dut.divider.injection_shift * dut.divider.injection;
      share = dut.divider.lock_share * dut.divider.injection + dut.divider.pull_share;
      limit = share * (1.0 + offset);
      map[code] = (offset < limit && offset > -limit);
      unsure[code] = ((offset < 0.0 ? -offset : offset) - limit < 0.005)
                     && ((offset < 0.0 ? -offset : offset) - limit > -0.005);
    end
  endtask

  function automatic int middle_code(input logic [7:0] map);
    int start;
    int length;
    int best_start;
    int best_length;
    length = 0;
    best_length = 0;
    best_start = 0;
    start = 0;
    for (int code = 0; code < 8; code++) begin
      if (map[code]) begin
        if (length == 0) start = code;
        length++;
        if (length > best_length) begin
          best_length = length;
          best_start = start;
        end
      end else begin
        length = 0;
      end
    end
    return best_start + (best_length - 1) / 2;
  endfunction

  // Lock at N: frequency, window, codes and enables
  task automatic check_lock(input int ratio, input bit exact_map = 1'b1);
    real hz;
    real target;
    logic [7:0] map;
    logic [7:0] unsure;
    logic [7:0] value;
    int band;
    int gain;
    int lowest;
    int highest;
    int low;
    int high;
    target = ratio * REFERENCE_HZ;
    band = $countones(dut.therm);
    measure_vco(32, hz);
    check(hz > target * 0.999 && hz < target * 1.001,
          $sformatf("VCO at %.4f GHz against %.4f GHz in lock", hz * 1e-9, target * 1e-9));
    check(dut.vctrl > 0.15 && dut.vctrl < dut.vco.vdd - 0.15,
          $sformatf("vctrl %.3f V outside the control window in lock", dut.vctrl));
    check(curve_hz(band, 0.15) <= target && curve_hz(band, dut.vco.vdd - 0.15) >= target,
          $sformatf("band %0d does not reach %.2f GHz", band, target * 1e-9));
    read_register(ADDR_CLASS, value);
    gain = value;
    check(gain == dut.control.gain_class, $sformatf("class register %0d", gain));
    check(dut.icp == dut.control.pump_code(4'(band), 3'(gain)),
          $sformatf("icp %0d for band %0d class %0d", dut.icp, band, gain));
    readable_classes(band, lowest, highest);
    check(gain >= lowest && gain <= highest,
          $sformatf("class %0d where the model's counts read %0d to %0d", gain, lowest, highest));
    read_counts(low, high);
    check(low > reach_count(band, 1'b0) - 1.0 && low < reach_count(band, 1'b0) + 1.0
          && high > reach_count(band, 1'b1) - 1.0 && high < reach_count(band, 1'b1) + 1.0,
          $sformatf("counts %0d and %0d against %.1f and %.1f", low, high, reach_count(band, 1'b0),
                    reach_count(band, 1'b1)));
    check(dut.sel == 1'b0 && dut.preset == 2'd0 && dut.pfd_en && dut.cp_en && dut.inj_en && !dut.div_rst,
          "loop controls in lock");
    check(!dut.cal_fail && !dut.ratio_fail, "a failure flag in lock");
    expected_trim(map, unsure);
    if (unsure == 8'h00 && !exact_map) begin
      // The steady sampler may sit on its own transition at one code, which drops that code
      check((dut.control.trim_map & ~map) == 8'h00,
            $sformatf("trim map %b outside %b", dut.control.trim_map, map));
      check(dut.trim + 1 >= middle_code(map) && dut.trim <= middle_code(map) + 1,
            $sformatf("trim %0d against %0d", dut.trim, middle_code(map)));
    end else if (unsure == 8'h00) begin
      check(dut.control.trim_map == map,
            $sformatf("trim map %b against %b", dut.control.trim_map, map));
      check(dut.trim == 3'(middle_code(map)),
            $sformatf("trim %0d against %0d", dut.trim, middle_code(map)));
    end
    read_register(ADDR_BAND, value);
    check(value == 8'(band), $sformatf("band register %0d against %0d", value, band));
    read_register(ADDR_ICP, value);
    check(value == 8'(dut.icp), "icp register");
    read_register(ADDR_STATUS, value);
    check(value[2:0] == 3'b001, $sformatf("status %b in lock", value));
  endtask

  // A failed calibration: the flag, no lock, the loop never closed
  task automatic check_failed(input bit calibration, input bit ratio);
    logic [7:0] value;
    check(dut.cal_fail == calibration && dut.ratio_fail == ratio,
          $sformatf("cal_fail %b ratio_fail %b against %b %b", dut.cal_fail, dut.ratio_fail, calibration, ratio));
    check(locked_rises == 0, "locked was raised");
    check(pfd_cycles == 0, "the loop was closed");
    read_register(ADDR_STATE, value);
    check(value == 8'(FAIL), $sformatf("state %0d after a failure", value));
  endtask

  // CASES
  task automatic cold_start(input logic [2:0] m_code);
    int took;
    int ratio;
    ratio = 2 * (12 + m_code);
    power_on();
    // Writes wait for the reset synchroniser
    cycles(3);
    if (m_code != 3'd4) write_register(ADDR_CONTROL, {5'd0, m_code});
    wait_locked(1200, took);
    check(dut.locked, $sformatf("no lock at N = %0d", ratio));
    $display("figure locked_cycles = %0d", cycle - released_at);
    check_lock(ratio);
    check(entries[SEARCH] == 1, "more than one band search");
    cycles(40);
    $display("figure cold_start_cycles = %0d", settled_after - released_at);
    $display("figure cold_start_us = %.3f", (settled_after - released_at) / REFERENCE_HZ * 1e6);
    check(settled_after < closed_at + 300, "phase error not within 20 ps 300 cycles after closing");
    // The next periodic window passes
    cycles(300);
    check(entries[CHECK] >= 1 && dut.locked, "periodic coherence window lost the lock");
  endtask

  task automatic band_unreachable();
    int took;
    int low;
    int high;
    dut.vco.fastest_hz = 5.0e9;
    power_on();
    wait_state(FAIL, 800, took);
    check_failed(1'b1, 1'b0);
    check(dut.control.band == 4'd0, $sformatf("band %0d after the reach check", dut.control.band));
    read_counts(low, high);
    check(high < reach_target(), $sformatf("band 0 high count %0d reaches %0d", high, reach_target()));
  endtask

  task automatic divider_no_lock();
    logic [7:0] value;
    int took;
    dut.divider.mismatch = 0.4;
    power_on();
    wait_state(FAIL, 800, took);
    check_failed(1'b0, 1'b1);
    read_register(ADDR_TRIM_MAP, value);
    check(value == 8'h00, $sformatf("trim map %b for a divider that cannot lock", value));
  endtask

  // Injection dead, the leftover pull holds one code: counts agree there, and the run is too short
  task automatic divider_pulled();
    logic [7:0] value;
    int took;
    bit agreed;
    dut.divider.injection = 0.0;
    dut.divider.pull_share = 0.015;
    dut.divider.mismatch = 0.015;
    power_on();
    agreed = 1'b0;
    took = 0;
    while (dut.control.state != FAIL && took < 800) begin
      @(posedge reference);
      took++;
      if (dut.control.state == TRIM && dut.trim == 3'd3 && dut.control.timer == 9'd12)
        agreed = (dut.divider_frequency_hz > dut.vco_frequency_hz / 2.0 * 0.9999)
                 && (dut.divider_frequency_hz < dut.vco_frequency_hz / 2.0 * 1.0001);
    end
    check(agreed, "the pulled divider's count does not agree with the VCO's at code 3");
    check_failed(1'b0, 1'b1);
    read_register(ADDR_TRIM_MAP, value);
    check($countones(value) < 3, $sformatf("trim map %b for a pulled divider", value));
  endtask

  task automatic m_write_in_lock();
    int took;
    cold_start(3'd0);
    write_register(ADDR_CONTROL, 8'd4);
    cycles(2);
    check(!dut.locked && dut.control.state == SEARCH, "a write of m did not restart the band search");
    wait_locked(1200, took);
    check(dut.locked, "no lock after m = 4");
    check(entries[SEARCH] == 2, $sformatf("%0d band searches", entries[SEARCH]));
    check_lock(32);
  endtask

  task automatic coh_random_bit();
    int took;
    bit random_seen;
    dut.check.aperture[0] = 0.5;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no lock with one coh bit random");
    check_lock(32, 1'b0);
    random_seen = 1'b0;
    took = 0;
    while (took < 300) begin
      @(posedge reference);
      took++;
      if (dut.control.state == CHECK && dut.control.timer == 9'd18) random_seen = (dut.coh == 2'b01);
    end
    check(random_seen, "the i flag did not toggle in the periodic window");
    check(dut.locked, "lock lost with one coh bit random");
  endtask

  task automatic trim_edges();
    int took;
    logic [7:0] value;
    dut.divider.mismatch = -0.035;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no lock with the locking range off centre");
    read_register(ADDR_TRIM_MAP, value);
    check(value == 8'b0111_1100, $sformatf("trim map %b against 01111100", value));
    read_register(ADDR_TRIM, value);
    check(value == 8'd4, $sformatf("trim %0d against the middle code 4", value));
    check_lock(32);
  endtask

  // A locking range wider than the trim, as at slow_hot: all eight codes lock and the middle code is kept
  task automatic trim_all_codes();
    int took;
    logic [7:0] value;
    dut.divider.lock_share = 0.2;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no lock with every trim code locking");
    read_register(ADDR_TRIM_MAP, value);
    check(value == 8'hff, $sformatf("trim map %b against 11111111", value));
    read_register(ADDR_TRIM, value);
    check(value == 8'd3, $sformatf("trim %0d against the middle code 3", value));
    check(entries[SEARCH] == 1 && window_passes >= 1 && window_counted(window_count[0]),
          $sformatf("%0d searches, first window count %0d", entries[SEARCH], window_count[0]));
    check_lock(32);
  endtask

  // Through the divider: no edges when it is dead, half of them when it divides by 4. Either way its samplers
  // see the check divider at one phase (none at all, or every second cycle of VCO / 2), so the flags stay clear
  // at every code. The model's samplers assume a divide by 2, so the bench holds the flags clear. The divider
  // runs free at a quarter of the VCO's curve at code 3, the middle of the run that every code makes.
  task automatic divider_wrong(input bit dead);
    int took;
    logic [7:0] value;
    force dut.check.coh = 2'b00;
    if (dead) begin
      force dut.divider.frequency_hz = 0.0;
    end else begin
      dut.divider.injection = 0.0;
      dut.divider.mismatch = -0.5 - dut.divider.trim_step * (3.0 - 3.5);
    end
    power_on();
    wait_state(FAIL, 2000, took);
    check(dut.ratio_fail && !dut.cal_fail && locked_rises == 0,
          $sformatf("cal_fail %b ratio_fail %b, %0d locks", dut.cal_fail, dut.ratio_fail, locked_rises));
    check(failed_from == CLOSE, $sformatf("failed from state %0d, not from the closed-loop window", failed_from));

    // The search may land one band apart on its second pass, so a third is allowed
    check(entries[TRIM] >= 2 && entries[TRIM] <= 3 && window_passes == entries[TRIM],
          $sformatf("%0d trims and %0d closed-loop windows", entries[TRIM], window_passes));
    check(dut.control.failed_bands[dut.control.band], "ratio_fail raised at a band that had not failed");
    read_register(ADDR_TRIM_MAP, value);
    check(value == 8'hff, $sformatf("trim map %b against 11111111", value));
    read_register(ADDR_TRIM, value);
    check(value == 8'd3, $sformatf("trim %0d against the middle code 3", value));
    read_register(ADDR_STATUS, value);
    check(value[5:2] == 4'b1011, $sformatf("status %b without a count failure", value));
    for (int k = 0; k < window_passes && k < 8; k++)
      if (dead) check(window_count[k] == 0, $sformatf("window count %0d through a dead divider", window_count[k]));
      else check(window_count[k] > window_target() / 2 - window_target() / 8
                 && window_count[k] < window_target() / 2 + window_target() / 8,
                 $sformatf("window count %0d against half of %0d", window_count[k], window_target()));
    cycles(600);
    check(dut.control.state == FAIL && entries[SEARCH] == window_passes, "calibration restarted after ratio_fail");
    release dut.check.coh;
    if (dead) release dut.divider.frequency_hz;
  endtask

  // The loop holds fb on the reference while the free divider slips once a reference cycle
  task automatic beat_250mhz();
    int took;
    int changes;
    real start_mismatch;
    real final_mismatch;
    real start_phase;
    real start_time;
    real hz;
    logic [1:0] first_sample;
    logic [7:0] value;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no lock before the beat");
    wait_state(CHECK, 400, took);
    wait_state(LOCKED, 40, took);

    // Injection dies and the divider drifts to 16/17 of half the VCO before the next window. The drift takes
    // 200 of the 256 cycles between windows: over 150 the loop on the pump's 32 uA floor lost lock first.
    start_mismatch = -dut.divider.trim_step * (real'(dut.trim) - 3.5);
    final_mismatch = 16.0 / 17.0 - 1.0 + start_mismatch;
    dut.divider.injection = 0.0;
    for (int k = 0; k <= 200; k++) begin
      dut.divider.mismatch = start_mismatch + (final_mismatch - start_mismatch) * k / 200.0;
      @(posedge reference);
    end
    wait_state(CHECK, 300, took);
    check(dut.locked, "lock lost before the periodic window");

    // Over the window the VCO runs at 34 x 250 MHz, and coh read at the reference rate stays steady
    #2 start_phase = dut.vco_phase;
    start_time = $realtime;
    changes = 0;
    first_sample = dut.coh_sample;
    repeat (16) begin
      @(posedge reference);
      if (dut.coh_sample != first_sample) changes++;
    end
    #2 hz = (dut.vco_phase - start_phase) / (($realtime - start_time) * 1e-12);
    check(hz > 34 * REFERENCE_HZ * 0.999 && hz < 34 * REFERENCE_HZ * 1.001,
          $sformatf("VCO at %.4f GHz against 8.5 GHz with the divider slipping", hz * 1e-9));
    check(changes == 0, $sformatf("coh at the reference rate changed %0d times", changes));

    // The flags fail the window
    wait_state(SEARCH, 40, took);
    check(left_for_search == CHECK, $sformatf("left lock from state %0d, not from the window", left_for_search));
    read_register(ADDR_STATUS, value);
    check(value[3], "window failure not in the status");
    wait_state(FAIL, 800, took);
    check(dut.ratio_fail && !dut.locked, "no ratio_fail after the beat");
  endtask

  task automatic lock_loss_recovery();
    int took;
    int first_band;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no first lock");
    first_band = dut.control.band;
    dut.vco.drift = -0.2;
    took = 0;
    while (dut.locked && took < 200) begin
      @(posedge reference);
      took++;
    end
    check(!dut.locked, "lock not lost after the VCO slowed by 20%");
    wait_locked(1500, took);
    check(dut.locked, "no relock after the loss");
    check(entries[SEARCH] == 2, $sformatf("%0d band searches", entries[SEARCH]));
    check(dut.control.band < first_band, $sformatf("band %0d after the loss, %0d before", dut.control.band, first_band));
    check_lock(32);
  endtask

  task automatic standby_exit();
    int took;
    int band;
    int trim;
    int searches;
    int exit_cycle;
    real held;
    real release_time;
    real release_edge;
    real first_cycles;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no lock before standby");
    band = dut.control.band;
    trim = dut.trim;
    searches = entries[SEARCH];
    held = dut.vc1;
    standby = 1'b1;
    cycles(500);
    check(dut.control.state == STANDBY, "not in standby");
    check(dut.bias_en && !dut.vco_en && !dut.div_en && !dut.inj_en && !dut.pfd_en && !dut.cp_en && !dut.chk_en,
          "enables in standby");
    check(!dut.locked && dut.control.band == band && dut.trim == trim, "band, trim or locked in standby");
    check(dut.vc1 > held - 0.005 && dut.vc1 < held + 0.005,
          $sformatf("filter moved %.4f V in standby", dut.vc1 - held));
    standby = 1'b0;
    took = cycle;
    @(negedge dut.div_rst);
    release_time = $realtime;
    release_edge = last_reference_edge;
    check(release_time - release_edge < 1.0, "divider released off the reference edge");
    exit_cycle = took;
    wait_locked(600, took);
    check(dut.locked, "no relock after standby");
    first_cycles = (first_feedback - release_time - dut.divm.delay_ps) * 1e-12 * dut.divider_frequency_hz;
    check(first_feedback > release_time && first_cycles > dut.divm.first_count[dut.m] - 1.0
          && first_cycles < dut.divm.first_count[dut.m] + 0.01,
          $sformatf("fb's first edge %.3f input cycles after the release, first count %.0f", first_cycles,
                    dut.divm.first_count[dut.m]));
    check(entries[SEARCH] == searches, "standby exit reran the band search");
    cycles(40);
    $display("figure relock_cycles = %0d", settled_after - exit_cycle);
    check_lock(32);
  endtask

  task automatic reset_mid_calibration();
    int took;
    power_on();
    wait_state(TRIM, 600, took);
    cycles(30);
    @(negedge reference) rst_n = 1'b0;
    cycles(3);
    check(outputs() === {15'd0, 3'd3, 4'd0, 3'd4, 2'd0, 10'b0000_0000_11, 3'd0, 8'd4},
          $sformatf("outputs in reset %h", outputs()));
    @(negedge reference) rst_n = 1'b1;
    released_at = cycle;
    wait_locked(1200, took);
    check(dut.locked, "no lock after a reset in mid-calibration");
    check_lock(32);
  endtask

  // lk stuck low: the timeout raises cal_fail and does not recalibrate
  task automatic lock_timeout();
    int took;
    power_on();
    force dut.detector.lk = 1'b0;
    wait_state(CLOSE, 800, took);
    wait_state(FAIL, 600, took);
    check(dut.cal_fail && !dut.ratio_fail, "no cal_fail on the lock timeout");
    check(cycle - closed_at >= 399 && cycle - closed_at <= 402,
          $sformatf("timeout after %0d cycles", cycle - closed_at));
    cycles(600);
    check(dut.control.state == FAIL && entries[SEARCH] == 1, "calibration restarted after the timeout");
    check(locked_rises == 0, "locked was raised");
    release dut.detector.lk;
  endtask

  // The divider tracks vctrl worse than the VCO: trim passes at mid-window, the closed loop fails
  task automatic window_fails_twice();
    int took;
    dut.divider.tracking_per_v = 1.5;
    power_on();
    wait_state(FAIL, 4000, took);
    check(dut.ratio_fail && !dut.cal_fail, "no ratio_fail after repeated window failures");
    // The search may land one band apart on its first pass, so a third pass is allowed
    check(entries[SEARCH] >= 2 && entries[SEARCH] <= 3, $sformatf("%0d band searches", entries[SEARCH]));
    check(dut.control.failed_bands[dut.control.band], "ratio_fail raised at a band that had not failed");
    check($countones(dut.control.failed_bands) == entries[SEARCH] - 1,
          $sformatf("%0d failed bands after %0d searches", $countones(dut.control.failed_bands), entries[SEARCH]));
    check(dut.control.window_failed, "window failure not recorded");
    cycles(600);
    check(dut.control.state == FAIL, "calibration restarted after ratio_fail");
  endtask

  // Override codes skip the search, reach check and trim; clearing the override calibrates again
  task automatic register_override();
    int took;
    real hz;
    logic [7:0] value;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, "no lock before the override");
    write_register(ADDR_BAND, 8'd6);
    write_register(ADDR_TRIM, 8'd2);
    write_register(ADDR_CLASS, 8'd2);
    check(dut.control.state != SEARCH || dut.control.timer > 9'd2, "a class write restarted without override");
    write_register(ADDR_CONTROL, 8'h14);
    wait_locked(600, took);
    check(dut.locked, "no lock with override codes");
    check(dut.control.band == 4'd6 && dut.trim == 3'd2 && dut.control.gain_class == 3'd2,
          $sformatf("band %0d trim %0d class %0d against the override 6, 2 and 2", dut.control.band, dut.trim,
                    dut.control.gain_class));
    check(dut.icp == dut.control.pump_code(4'd6, 3'd2), $sformatf("icp %0d with the override class", dut.icp));
    read_register(ADDR_CLASS, value);
    check(value == 8'd2, $sformatf("class reads %0d with override", value));
    check(entries[REACH] == 1 && entries[TRIM] == 1, "the override ran a calibration");
    measure_vco(32, hz);
    check(hz > 32 * REFERENCE_HZ * 0.999 && hz < 32 * REFERENCE_HZ * 1.001,
          $sformatf("VCO at %.4f GHz with override codes", hz * 1e-9));
    read_register(ADDR_CONTROL, value);
    check(value == 8'h14, $sformatf("control reads %h", value));
    write_register(ADDR_CONTROL, 8'h04);
    wait_locked(1200, took);
    check(dut.locked, "no lock after the override was cleared");
    check(entries[REACH] == 2 && entries[TRIM] == 2, "clearing the override did not calibrate");
    check_lock(32);
  endtask

  // The model bench's fits at slow_hot and ff, from logic.py's plusargs: the lowest and highest gain of its fits,
  // which read the lowest and the highest class
  task automatic gain_extreme(input int expected_class);
    int took;
    power_on();
    wait_locked(1200, took);
    check(dut.locked, $sformatf("no lock at vco gain %.3f per volt", dut.vco.gain));
    check_lock(32);
    check(dut.control.gain_class == 3'(expected_class),
          $sformatf("class %0d at vco gain %.3f per volt, not %0d", dut.control.gain_class, dut.vco.gain,
                    expected_class));
    check(entries[REACH] == 1 && entries[SEARCH] == 1, "more than one calibration");
  endtask

  // Every band too fast: band 15's counts lie near the top of the counter and above the target, so the logic
  // reads them whole and fails at band 15 without a step and without a class
  task automatic count_top();
    logic [7:0] value;
    int took;
    int low;
    int high;
    int mismatches;
    real search;
    dut.vco.fastest_hz = 70.5e9;
    check(reach_count(15, 1'b1) > 1000.0 && reach_count(15, 1'b1) < 1022.0,
          $sformatf("band 15 high count %.1f is not near the counter's top", reach_count(15, 1'b1)));
    power_on();
    wait_state(FAIL, 800, took);
    check_failed(1'b1, 1'b0);
    check(dut.control.band == 4'd15 && reach_passes == 1 && reach_steps == 0,
          $sformatf("band %0d after %0d reach passes", dut.control.band, reach_passes));
    read_counts(low, high);
    check(low > reach_count(15, 1'b0) - 1.0 && low < reach_count(15, 1'b0) + 1.0,
          $sformatf("low count %0d against %.1f", low, reach_count(15, 1'b0)));
    check(high > reach_count(15, 1'b1) - 1.0 && high < reach_count(15, 1'b1) + 1.0,
          $sformatf("high count %0d against %.1f", high, reach_count(15, 1'b1)));
    // The last search count is band 15's: a quarter of the reach counts, under the register's 255
    search = curve_hz(15, dut.vco.vdd / 2.0) * dut.control.SEARCH_WINDOW / REFERENCE_HZ / 8.0;
    read_register(ADDR_COUNT_SEARCH, value);
    check(value < 8'd255 && value > search - 1.0 && value < search + 1.0,
          $sformatf("search count %0d against %.1f", value, search));
    read_register(ADDR_CLASS, value);
    check(value == 8'(CLASS_RESET), $sformatf("class %0d after a failed reach check", value));

    // The logic's class over every positive difference of two 10-bit counts, at every m
    mismatches = 0;
    for (int m_code = 0; m_code <= 4; m_code++)
      for (int difference = 1; difference < 1024; difference++)
        if (dut.control.class_of(10'(difference), 3'(m_code)) != 3'(gain_class(difference, m_code))) mismatches++;
    check(mismatches == 0, $sformatf("class rule differs at %0d differences", mismatches));
  endtask

  // No gain: a dead band, or a ring that did not start. The loop never closes and no class is picked.
  task automatic no_gain(input bit started);
    logic [7:0] value;
    int took;
    if (started) dut.vco.gain = 0.0;
    else dut.vco.fastest_hz = 0.0;
    power_on();
    wait_state(FAIL, 1000, took);
    check_failed(1'b1, 1'b0);
    check(reach_passes >= 1 && reach_passes <= 2, $sformatf("%0d reach passes", reach_passes));
    if (reach_passes >= 1 && reach_passes <= 2)
      check(reach_high[reach_passes - 1] - reach_low[reach_passes - 1] <= 0,
            $sformatf("last count difference %0d", reach_high[reach_passes - 1] - reach_low[reach_passes - 1]));
    if (!started)
      check(reach_passes == 1 && reach_low[0] == 0 && reach_high[0] == 0 && dut.control.band == 4'd8,
            $sformatf("band %0d counts %0d and %0d without a ring", dut.control.band, reach_low[0], reach_high[0]));
    read_register(ADDR_CLASS, value);
    check(value == 8'(CLASS_RESET), $sformatf("class %0d without gain", value));
    cycles(600);
    check(dut.control.state == FAIL && pfd_cycles == 0, "the loop closed without gain");
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    trace = $test$plusargs("trace");
    // An edge from unknown to low starts the asynchronous reset
    rst_n = 1'b0;
    #0.5;
    if (case_name == "cold_n32") cold_start(3'd4);
    else if (case_name == "cold_n24") cold_start(3'd0);
    else if (case_name == "band_unreachable") band_unreachable();
    else if (case_name == "divider_no_lock") divider_no_lock();
    else if (case_name == "divider_pulled") divider_pulled();
    else if (case_name == "m_write_in_lock") m_write_in_lock();
    else if (case_name == "coh_random_bit") coh_random_bit();
    else if (case_name == "trim_edges") trim_edges();
    else if (case_name == "beat_250mhz") beat_250mhz();
    else if (case_name == "lock_loss_recovery") lock_loss_recovery();
    else if (case_name == "standby_exit") standby_exit();
    else if (case_name == "reset_mid_calibration") reset_mid_calibration();
    else if (case_name == "lock_timeout") lock_timeout();
    else if (case_name == "window_fails_twice") window_fails_twice();
    else if (case_name == "register_override") register_override();
    else if (case_name == "gain_lowest") gain_extreme(0);
    else if (case_name == "gain_highest") gain_extreme(7);
    else if (case_name == "count_top") count_top();
    else if (case_name == "dead_band") no_gain(1'b1);
    else if (case_name == "ring_not_started") no_gain(1'b0);
    else if (case_name == "trim_all_codes") trim_all_codes();
    else if (case_name == "divider_dead") divider_wrong(1'b1);
    else if (case_name == "divider_wrong_ratio") divider_wrong(1'b0);
    else begin
      $display("unknown case '%s'", case_name);
      $finish(1);
    end
    check(unknown_cycles == 0, $sformatf("outputs unknown in %0d cycles", unknown_cycles));
    check(icp_mismatches == 0, $sformatf("icp off the table at its band and class in %0d cycles", icp_mismatches));
    check(dut.violations() == 0, $sformatf("%0d model assertions failed", dut.violations()));
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule

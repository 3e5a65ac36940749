`timescale 1ps/1fs
// Cold start and relock of the model with fitted parameters, one divide ratio a run.
module model_tb;

  localparam real REFERENCE_PS = 4000.0;
  localparam real SETTLED_PS = 20.0;
  localparam int  REACH = 2;
  localparam int  TRIM = 3;
  localparam int  CLOSE = 4;
  localparam int  STANDBY = 8;

  `include "model_device.svh"

  // SETTINGS
  int  m_code;
  int  standby_cycles;
  int  hold_cycles;
  int  band_step;
  int  lock_wait_cycles;
  int  failures = 0;

  // PHASE ERROR WATCH
  // The last comparison outside 20 ps, and the first comparison of the watch
  real watch_from = 0.0;
  real last_bad = -1.0;
  real first_good = -1.0;

  always @(dut.comparisons)
    if ($realtime >= watch_from) begin
      if (dut.error_ps > SETTLED_PS || dut.error_ps < -SETTLED_PS) begin
        last_bad = $realtime;
        first_good = -1.0;
      end else if (first_good < 0.0) begin
        first_good = $realtime;
      end
    end

  task automatic cycles(input int count);
    repeat (count) @(posedge reference);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge reference);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge reference);
    reg_we = 1'b0;
  endtask

  // Settled time: the first comparison within 20 ps that no later one leaves, over the hold
  task automatic settle(input real from, output real settled, output bit held);
    cycles(hold_cycles);
    held = (first_good >= 0.0) && ($realtime - first_good >= 100 * REFERENCE_PS);
    settled = first_good - from;
  endtask

  // FORCED BAND STEP
  // The model's reach count at a band and preset: 64 reference cycles at VCO / 8
  function automatic real reach_count(input int band, input bit high);
    real offset;
    offset = (high ? dut.pump.vdd - dut.pump.preset_high_margin_v : dut.pump.preset_low_v) - dut.vco.vdd / 2.0;
    return dut.vco.fastest_hz * (1.0 + dut.vco.drift) / ((1.0 + dut.vco.band_step) ** band)
           * (1.0 + dut.vco.gain * offset + dut.vco.curvature * offset * offset)
           * dut.control.REACH_WINDOW * REFERENCE_PS * 1e-12 / 8.0;
  endfunction

  // A band that reaches the target at both presets with a count to spare
  function automatic bit reaches(input int band, input real target);
    return band >= 0 && band <= 15 && reach_count(band, 1'b0) < target - 1.0
           && reach_count(band, 1'b1) > target + 1.0;
  endfunction

  logic [3:0] moved_band;

  // Just after the search hands over, move the band to one whose span misses the target by more than a count,
  // next to one that reaches it; the logic must step once, to that one
  task automatic force_band_step(output bit stepped_once);
    int kept;
    int expected;
    int current;
    int steps;
    int waited;
    real target;
    waited = 0;
    while (dut.control.state != REACH && waited < 2000) begin
      @(posedge reference);
      waited++;
    end
    stepped_once = 1'b0;
    if (dut.control.state != REACH) begin
      $display("check failed: the band search did not hand over");
      return;
    end
    kept = dut.control.band;
    target = 16.0 * (12 + m_code);

    // The kept band's neighbours often reach the target too, as at the typical fit, so the moved band may lie
    // two or more bands away
    expected = -1;
    for (int distance = 1; distance <= 15 && expected < 0; distance++) begin
      if (kept + distance <= 15 && reach_count(kept + distance, 1'b1) < target - 1.0
          && reaches(kept + distance - 1, target)) begin
        moved_band = 4'(kept + distance);
        expected = kept + distance - 1;
      end else if (kept - distance >= 0 && reach_count(kept - distance, 1'b0) > target + 1.0
                   && reaches(kept - distance + 1, target)) begin
        moved_band = 4'(kept - distance);
        expected = kept - distance + 1;
      end
    end
    if (expected < 0) begin
      $display("check failed: no band near band %0d misses the target next to one that reaches it", kept);
      return;
    end
    @(negedge reference) force dut.control.band = moved_band;
    @(negedge reference) release dut.control.band;

    current = moved_band;
    steps = 0;
    while (dut.control.state == REACH) begin
      @(posedge reference);
      #1;
      if (dut.control.band != current) begin
        steps++;
        current = dut.control.band;
      end
    end
    stepped_once = (steps == 1 && current == expected && dut.control.state == TRIM);
    if (!stepped_once)
      $display("check failed: %0d reach steps from band %0d, ending at band %0d in state %0d", steps, moved_band,
               current, dut.control.state);
  endtask

  // RUN
  real released;
  real closed;
  real settled;
  real exit_time;
  bit  held;
  int  took;
  real held_vc1;
  bit  stepped_once;

  initial begin
    if (!$value$plusargs("m=%d", m_code)) m_code = 4;
    if (!$value$plusargs("standby_cycles=%d", standby_cycles)) standby_cycles = 5000;
    if (!$value$plusargs("hold_cycles=%d", hold_cycles)) hold_cycles = 300;
    if (!$value$plusargs("band_step=%d", band_step)) band_step = 0;
    if (!$value$plusargs("lock_wait_cycles=%d", lock_wait_cycles)) begin
      failures++;
      $display("check failed: no +lock_wait_cycles from the bench");
    end

    // Cold start; writes wait for the reset synchroniser
    rst_n = 1'b0;
    #0.5;
    cycles(4);
    @(negedge reference) rst_n = 1'b1;
    released = $realtime;
    cycles(3);
    if (m_code != 4) write_register(4'h0, 8'(m_code));
    if (band_step != 0) begin
      force_band_step(stepped_once);
      if (!stepped_once) failures++;
    end

    // Calibration ends when the loop closes
    took = 0;
    while (dut.control.state != CLOSE && took < lock_wait_cycles) begin
      @(posedge reference);
      took++;
    end
    closed = $realtime;
    watch_from = closed;
    first_good = -1.0;
    took = 0;
    while (!dut.locked && took < lock_wait_cycles) begin
      @(posedge reference);
      took++;
    end
    if (!dut.locked) begin
      failures++;
      $display("check failed: no lock at m = %0d", m_code);
    end else begin
      settle(released, settled, held);
      if (!held) begin
        failures++;
        $display("check failed: phase error not within 20 ps after the cold start");
      end else begin
        if (band_step != 0) $display("figure cold_start_band_step_us = %.4f", settled * 1e-6);
        else $display("figure cold_start_us = %.4f", settled * 1e-6);
      end
      $display("figure band = %0d", $countones(dut.therm));
      $display("figure trim = %0d", dut.trim);
      $display("figure vctrl_v = %.4f", dut.vctrl);
    end
    // The time this phase ran, for the bench's figure of a run that did not settle
    if (band_step == 0) $display("figure cold_start_watch_us = %.4f", ($realtime - released) * 1e-6);

    // Standby with the measured leakage, then relock, also after a cold start that did not lock, since the
    // relock row needs its own figure; a run with a forced band step stops at the cold start
    if (band_step == 0) begin
      held_vc1 = dut.vc1;
      standby = 1'b1;
      cycles(standby_cycles);
      if (dut.control.state != STANDBY) begin
        failures++;
        $display("check failed: not in standby");
      end
      $display("figure standby_droop_mv = %.4f", 1e3 * (held_vc1 - dut.vc1));
      @(negedge reference) standby = 1'b0;
      exit_time = $realtime;
      watch_from = exit_time;
      first_good = -1.0;
      settle(exit_time, settled, held);
      if (!held || !dut.locked) begin
        failures++;
        $display("check failed: no relock within 20 ps after standby");
      end else begin
        $display("figure relock_ns = %.2f", settled * 1e-3);
      end
      $display("figure relock_watch_ns = %.2f", ($realtime - exit_time) * 1e-3);
    end

    if (dut.violations() != 0) begin
      failures++;
      $display("check failed: %0d model assertions failed", dut.violations());
    end
    $display("case model_m%0d failures = %0d", m_code, failures);
    $finish;
  end

endmodule

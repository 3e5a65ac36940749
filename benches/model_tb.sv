`timescale 1ps/1fs
// Cold start and relock of the model with fitted parameters, one divide ratio a run.
module model_tb;

  localparam real REFERENCE_PS = 4000.0;
  localparam real SETTLED_PS = 20.0;
  localparam int  CLOSE = 4;
  localparam int  STANDBY = 8;

  `include "model_device.svh"

  // SETTINGS
  int  m_code;
  int  standby_cycles;
  int  hold_cycles;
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

  // RUN
  real released;
  real closed;
  real settled;
  real exit_time;
  bit  held;
  int  took;
  real held_vc1;

  initial begin
    if (!$value$plusargs("m=%d", m_code)) m_code = 4;
    if (!$value$plusargs("standby_cycles=%d", standby_cycles)) standby_cycles = 5000;
    if (!$value$plusargs("hold_cycles=%d", hold_cycles)) hold_cycles = 300;

    // Cold start; writes wait for the reset synchroniser
    rst_n = 1'b0;
    #0.5;
    cycles(4);
    @(negedge reference) rst_n = 1'b1;
    released = $realtime;
    cycles(3);
    if (m_code != 4) write_register(4'h0, 8'(m_code));

    // Calibration ends when the loop closes
    took = 0;
    while (dut.control.state != CLOSE && took < 2000) begin
      @(posedge reference);
      took++;
    end
    closed = $realtime;
    watch_from = closed;
    first_good = -1.0;
    took = 0;
    while (!dut.locked && took < 2000) begin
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
        $display("figure cold_start_us = %.4f", settled * 1e-6);
      end
      $display("figure band = %0d", $countones(dut.therm));
      $display("figure trim = %0d", dut.trim);
      $display("figure vctrl_v = %.4f", dut.vctrl);

      // Standby with the measured leakage, then relock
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
    end

    if (dut.violations() != 0) begin
      failures++;
      $display("check failed: %0d model assertions failed", dut.violations());
    end
    $display("case model_m%0d failures = %0d", m_code, failures);
    $finish;
  end

endmodule

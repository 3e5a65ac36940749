`timescale 1ps/1fs
// Charge pump: up and down currents from the code, compliance near the rails, presets and leakage.
module cp_model (
    input  logic       strobe,
    input  real        step_s,
    input  logic       bias_en,
    input  logic       en,
    input  logic       up,
    input  logic       dn,
    input  logic [3:0] code,
    input  logic [1:0] preset,
    input  real        vctrl,
    output real        charge,
    output logic       preset_on,
    output real        preset_level
);
  import model_settings::*;

  // PARAMETERS
  real vdd;
  real base_a;
  real step_a;
  real mismatch;
  real floor_v;
  real knee_v;
  real leakage_a;
  real preset_low_v;
  real preset_high_margin_v;
  int  violations = 0;

  initial begin
    vdd = setting("vdd", 0.7);
    base_a = setting("cp_base_ua", 32.0) * 1e-6;
    step_a = setting("cp_step_ua", 4.0) * 1e-6;
    mismatch = setting("cp_mismatch", 0.02);
    floor_v = setting("cp_floor_v", 0.08);
    knee_v = setting("cp_knee_v", 0.15);
    leakage_a = setting("cp_leakage_na", 0.5) * 1e-9;
    // The pump's resistive DAC sets each preset as a share of vdd
    preset_low_v = vdd * setting("preset_low_share", 0.2 / 0.7);
    preset_high_margin_v = vdd * (1.0 - setting("preset_high_share", 0.5 / 0.7));
    charge = 0.0;
    preset_on = 1'b0;
    preset_level = 0.0;
  end

  // CURRENTS
  // Each source falls linearly from the knee to zero at the floor, measured from its own rail.
  function automatic real compliance(input real headroom);
    if (headroom >= knee_v) return 1.0;
    if (headroom <= floor_v) return 0.0;
    return (headroom - floor_v) / (knee_v - floor_v);
  endfunction

  function automatic real nominal_a();
    return (bias_en && en) ? base_a + step_a * code : 0.0;
  endfunction

  // PULSES
  // Charge is booked at each step and at each pulse's end, so the filter sees the current when it flows.
  real up_since;
  real dn_since;

  function automatic real up_a();
    return nominal_a() * (1.0 + mismatch / 2.0) * compliance(vdd - vctrl);
  endfunction

  function automatic real dn_a();
    return nominal_a() * (1.0 - mismatch / 2.0) * compliance(vctrl);
  endfunction

  always @(posedge up) up_since = $realtime;
  always @(posedge dn) dn_since = $realtime;
  always @(negedge up) charge = charge + up_a() * ($realtime - up_since) * 1e-12;
  always @(negedge dn) charge = charge - dn_a() * ($realtime - dn_since) * 1e-12;

  // STEP
  always @(posedge strobe) begin
    assert (^{bias_en, en, code, preset} !== 1'bx) else begin
      violations++;
      $error("cp: unknown enable, code or preset: %b %b %b %b", bias_en, en, code, preset);
    end
    assert (vctrl >= 0.0 && vctrl <= vdd) else begin
      violations++;
      $error("cp: vctrl %.3f V outside the rails", vctrl);
    end

    // Pulses still running
    if (up) begin
      charge = charge + up_a() * ($realtime - up_since) * 1e-12;
      up_since = $realtime;
    end
    if (dn) begin
      charge = charge - dn_a() * ($realtime - dn_since) * 1e-12;
      dn_since = $realtime;
    end

    // Standby leakage drains the filter
    if (bias_en && !en) charge = charge - leakage_a * step_s;

    preset_on = bias_en && en && preset != 2'd0;
    case (preset)
      2'd1: preset_level = preset_low_v;
      2'd2: preset_level = vdd / 2.0;
      2'd3: preset_level = vdd - preset_high_margin_v;
      default: preset_level = 0.0;
    endcase
  end

endmodule

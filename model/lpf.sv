`timescale 1ps/1fs
// Loop filter: R in series with C1, C2 across both, driven by the pump or its preset.
module lpf_model (
    input  logic strobe,
    input  real  step_s,
    input  real  charge,
    input  logic preset_on,
    input  real  preset_level,
    output real  vctrl,
    output real  vc1
);
  import model_settings::*;

  // PARAMETERS
  real vdd;
  real r_ohm;
  real c1_f;
  real c2_f;
  real preset_ohm;
  int  violations = 0;

  initial begin
    vdd = setting("vdd", 0.7);
    r_ohm = setting("lpf_r_kohm", 10.0) * 1e3 * setting("rspread", 1.0);
    c1_f = setting("lpf_c1_pf", 10.0) * 1e-12 * setting("cspread", 1.0);
    c2_f = setting("lpf_c2_pf", 0.17) * 1e-12 * setting("cspread", 1.0);
    preset_ohm = setting("preset_ohm", 200.0);
    vctrl = 0.0;
    vc1 = 0.0;
  end

  // STEP
  real last_charge = 0.0;
  real current;
  real total;
  real split;
  real settle_s;
  real final_split;
  real level;
  real share;

  always @(posedge strobe) begin
    assert (r_ohm > 0.0 && c1_f > 0.0 && c2_f > 0.0 && preset_ohm > 0.0) else begin
      violations++;
      $error("lpf: a component is not positive");
    end

    current = (charge - last_charge) / step_s;
    last_charge = charge;

    if (preset_on) begin
      // The preset's driver holds vctrl; C1 charges through R and the driver's resistance
      settle_s = (r_ohm + preset_ohm) * c1_f;
      vc1 = preset_level + (vc1 - preset_level) * $exp(-step_s / settle_s);
      share = r_ohm / (r_ohm + preset_ohm);
      vctrl = share * preset_level + (1.0 - share) * vc1;
    end else begin
      // Constant pump current over the step: total charge ramps, the split between C2 and C1 settles
      settle_s = r_ohm * c1_f * c2_f / (c1_f + c2_f);
      total = c1_f * vc1 + c2_f * vctrl + current * step_s;
      split = vctrl - vc1;
      final_split = current * settle_s / c2_f;
      split = final_split + (split - final_split) * $exp(-step_s / settle_s);
      level = total / (c1_f + c2_f);
      vctrl = level + split * c1_f / (c1_f + c2_f);
      vc1 = level - split * c2_f / (c1_f + c2_f);
    end

    // The pump's devices clamp the node at the rails
    if (vctrl > vdd) vctrl = vdd;
    if (vctrl < 0.0) vctrl = 0.0;
  end

endmodule

`timescale 1ps/1fs
// Injection-locked divide-by-2 by Adler's equation.
module ilfd_model (
    input  logic       strobe,
    input  real        step_s,
    input  logic       en,
    input  logic       inj_en,
    input  logic [2:0] trim,
    input  real        vctrl,
    input  real        vco_curve_hz,
    input  real        vco_frequency_hz,
    input  real        vco_phase,
    output real        frequency_hz,
    output real        phase
);
  import model_settings::*;

  localparam real TWO_PI = 6.283185307179586;

  // PARAMETERS
  real vdd;
  real lock_share;
  real pull_share;
  real injection;
  real injection_shift;
  real trim_step;
  real mismatch;
  real tracking_per_v;
  int  substeps;
  int  violations = 0;

  initial begin
    vdd = setting("vdd", 0.7);
    lock_share = setting("ilfd_lock_share", 0.08);
    pull_share = setting("ilfd_pull_share", 0.0);
    injection = setting("ilfd_injection", 1.0);
    injection_shift = setting("ilfd_injection_shift", 0.02);
    trim_step = setting("ilfd_trim_step", 0.03);
    mismatch = setting("ilfd_mismatch", 0.0);
    tracking_per_v = setting("ilfd_tracking_per_v", 0.0);
    substeps = int'(setting("ilfd_substeps", 4.0));
    frequency_hz = 0.0;
    phase = 0.0;
  end

  // STEP
  real offset;
  real free_hz;
  real lock_hz;
  real detune_hz;
  real psi;
  real slope;
  real half_step;
  real end_phase;

  always @(posedge strobe) begin
    assert (^{en, inj_en, trim} !== 1'bx) else begin
      violations++;
      $error("ilfd: unknown enable or trim");
    end
    assert (injection >= 0.0 && injection <= 2.0 && substeps >= 1) else begin
      violations++;
      $error("ilfd: injection amplitude %.2f outside 0 to 2", injection);
    end

    phase = phase + frequency_hz * step_s;

    // Free-running frequency: follows the VCO through vdiv, moved by trim, mismatch and injection
    offset = mismatch + trim_step * (real'(trim) - 3.5) + tracking_per_v * (vctrl - vdd / 2.0);
    if (inj_en) offset = offset + injection_shift * injection;
    free_hz = vco_curve_hz / 2.0 * (1.0 + offset);
    lock_hz = 0.0;
    if (vco_frequency_hz > 0.0) lock_hz = free_hz * ((inj_en ? lock_share * injection : 0.0) + pull_share);

    if (!en) begin
      frequency_hz = 0.0;
    end else begin
      // Adler: the phase of half the VCO against the divider, by the midpoint rule
      detune_hz = vco_frequency_hz / 2.0 - free_hz;
      psi = vco_phase / 2.0 - phase;
      half_step = step_s / substeps / 2.0;
      for (int k = 0; k < substeps; k++) begin
        slope = detune_hz - lock_hz * $sin(TWO_PI * psi);
        slope = detune_hz - lock_hz * $sin(TWO_PI * (psi + slope * half_step));
        psi = psi + slope * 2.0 * half_step;
      end
      end_phase = (vco_phase + vco_frequency_hz * step_s) / 2.0 - psi;
      frequency_hz = (end_phase - phase) / step_s;
    end
  end

endmodule

`timescale 1ps/1fs
// Real-number model of the PLL around the control logic.
module pll_model (
    input  logic       rst_n,
    input  logic       standby,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       reference
);
  import model_settings::*;

  // REFERENCE
  real reference_period_ps;

  initial begin
    reference_period_ps = setting("reference_period_ps", 4000.0);
    reference = 1'b0;
    forever #(reference_period_ps / 2.0) reference = ~reference;
  end

  // STEP STROBES
  // The models advance once a step in signal order, a femtosecond apart, each reading its inputs
  // fresh from the stage before. The grid sits 1 ps off the reference edges.
  real  step_ps;
  real  step_s;
  logic pump_strobe = 1'b0;
  logic filter_strobe = 1'b0;
  logic vco_strobe = 1'b0;
  logic divider_strobe = 1'b0;
  logic check_strobe = 1'b0;
  logic divm_strobe = 1'b0;

  initial begin
    step_ps = setting("step_ps", 250.0);
    step_s = step_ps * 1e-12;
    #1.0;
    forever begin
      #(step_ps - 0.006);
      pump_strobe = 1'b1;
      #0.001 filter_strobe = 1'b1;
      #0.001 vco_strobe = 1'b1;
      #0.001 divider_strobe = 1'b1;
      #0.001 check_strobe = 1'b1;
      #0.001 divm_strobe = 1'b1;
      #0.001;
      {pump_strobe, filter_strobe, vco_strobe, divider_strobe, check_strobe, divm_strobe} = '0;
    end
  end

  // CONTROL LOGIC
  logic [14:0] therm;
  logic [2:0]  trim;
  logic [3:0]  icp;
  logic [2:0]  m;
  logic [1:0]  preset;
  logic        bias_en, vco_en, div_en, cp_en, pfd_en, inj_en, chk_en, coh_clr, sel, div_rst;
  logic        locked, cal_fail, ratio_fail;
  logic        cnt_clk, lk, fb, up, dn;
  logic [1:0]  coh;

  pll_ctrl control (
      .clk(reference), .rst_n, .cnt_clk, .lk, .coh, .standby,
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .therm, .trim, .icp, .m, .preset,
      .bias_en, .vco_en, .div_en, .cp_en, .pfd_en, .inj_en, .chk_en, .coh_clr, .sel, .div_rst,
      .locked, .cal_fail, .ratio_fail
  );

  // DETECTOR, PUMP AND FILTER
  real pump_charge;
  real preset_level;
  logic preset_on;
  real vctrl;
  real vc1;
  real error_ps;
  int  comparisons;

  pfd_model detector (
      .en(pfd_en), .reference, .fb, .up, .dn, .lk, .error_ps, .comparisons
  );

  cp_model pump (
      .strobe(pump_strobe), .step_s, .bias_en, .en(cp_en), .up, .dn, .code(icp), .preset, .vctrl,
      .charge(pump_charge), .preset_on, .preset_level
  );

  lpf_model filter (
      .strobe(filter_strobe), .step_s, .charge(pump_charge), .preset_on, .preset_level, .vctrl, .vc1
  );

  // OSCILLATOR AND DIVIDERS
  real vco_curve_hz;
  real vco_frequency_hz;
  real vco_phase;
  real divider_frequency_hz;
  real divider_phase;
  real check_frequency_hz;
  real check_phase;
  real divm_cycles;
  logic [1:0] coh_sample;

  vco_model vco (
      .strobe(vco_strobe), .step_s, .en(vco_en && bias_en), .therm, .vctrl,
      .curve_hz(vco_curve_hz), .frequency_hz(vco_frequency_hz), .phase(vco_phase)
  );

  ilfd_model divider (
      .strobe(divider_strobe), .step_s, .en(div_en), .inj_en, .trim, .vctrl, .vco_curve_hz,
      .vco_frequency_hz, .vco_phase, .frequency_hz(divider_frequency_hz), .phase(divider_phase)
  );

  chkdiv_model check (
      .strobe(check_strobe), .step_s, .en(chk_en), .coh_clr, .vco_frequency_hz, .divider_phase,
      .frequency_hz(check_frequency_hz), .phase(check_phase), .coh, .sample(coh_sample)
  );

  divm_model divm (
      .strobe(divm_strobe), .step_s, .sel, .m, .div_rst, .check_frequency_hz, .divider_frequency_hz,
      .fb, .cnt_clk, .input_cycles(divm_cycles)
  );

  // MODEL CHECKS
  function automatic int violations();
    return vco.violations + pump.violations + filter.violations + detector.violations
           + divider.violations + check.violations + divm.violations;
  endfunction

endmodule

`timescale 1ps/1fs
module logic_reset_tb;

  // DEVICE
  logic        clk = 1'b0;
  logic        cnt_clk = 1'b0;
  logic        rst_n;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_rdata;
  logic [14:0] therm;
  logic [2:0]  trim;
  logic [3:0]  icp;
  logic [2:0]  m;
  logic [1:0]  preset;
  logic        bias_en, vco_en, div_en, cp_en, pfd_en, inj_en, chk_en, coh_clr, sel, div_rst;
  logic        locked, cal_fail, ratio_fail;

  pll_ctrl control (
      .clk, .rst_n, .cnt_clk, .lk(1'b0), .coh(2'b00), .standby(1'b0),
      .reg_addr, .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata,
      .therm, .trim, .icp, .m, .preset,
      .bias_en, .vco_en, .div_en, .cp_en, .pfd_en, .inj_en, .chk_en, .coh_clr, .sel, .div_rst,
      .locked, .cal_fail, .ratio_fail
  );

  always #2000 clk = ~clk;
  always #500 cnt_clk = ~cnt_clk;

  // UNKNOWN BITS
  logic [39:0] unknown = '0;

  task automatic sample();
    logic [39:0] bits;
    bits = {therm, trim, icp, m, preset, bias_en, vco_en, div_en, cp_en, pfd_en, inj_en, chk_en, coh_clr, sel,
            div_rst, locked, cal_fail, ratio_fail};
    for (int k = 0; k < 40; k++) if (bits[k] !== 1'b0 && bits[k] !== 1'b1) unknown[k] = 1'b1;
  endtask

  // Every address of the read port, once in reset and once after the release
  int unknown_read = 0;

  task automatic sample_reads();
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      for (int k = 0; k < 8; k++) if (reg_rdata[k] !== 1'b0 && reg_rdata[k] !== 1'b1) unknown_read |= (1 << k);
    end
  endtask

  initial begin
    // An edge from unknown to low starts the asynchronous reset
    #1000 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    sample();
    sample_reads();
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    sample();
    sample_reads();
    $display("reset_unknowns = %0d", $countones(unknown) + $countones(unknown_read));
    $finish;
  end

endmodule

// DEVICE
logic       rst_n;
logic       standby = 1'b0;
logic [3:0] reg_addr = 4'h0;
logic [7:0] reg_wdata = 8'h00;
logic       reg_we = 1'b0;
logic [7:0] reg_rdata;
logic       reference;

pll_model dut (.rst_n, .standby, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .reference);

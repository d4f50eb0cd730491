logic       clk = 1'b0;
logic       rst_n = 1'b0;
logic [2:0] reg_addr = '0;
logic [7:0] reg_wdata = '0;
logic       reg_write = 1'b0;
logic [7:0] reg_rdata;
logic       early = 1'b0, late = 1'b0;
logic       vctl_low = 1'b0, vctl_high = 1'b0, margin_low = 1'b0, margin_high = 1'b0;
logic [2:0] band;
logic       line_reset, arm, cancel_en, clk_en, locked, cal_fail;
logic [5:0] wgray, rgray;

// fb divided by 64 toggles every 4 clk_div cycles while the line passes the clock
logic       fb_div = 1'b0;
bit         fb_running = 1'b1;
always begin
  repeat (4) @(posedge clk);
  #3 if (fb_running) fb_div = ~fb_div;
end

task automatic cycles(input int count);
  repeat (count) @(posedge clk);
endtask

// a write toggles reg_write and holds the address and data for six cycles
task automatic write(input logic [2:0] addr, input logic [7:0] data);
  @(negedge clk);
  reg_addr  = addr;
  reg_wdata = data;
  reg_write = ~reg_write;
  cycles(6);
endtask

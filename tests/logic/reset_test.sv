`timescale 1ns / 1ps

module reset_test;
  `include "dll_ctrl_port.svh"
  logic [5:0] coarse = '0;

  dll_ctrl dut (.*);

  // clk_div at 800 MHz
  always #5 clk = ~clk;

  localparam logic [7:0] CTRL_START = 8'h3f;  // enable, bypass, band_override at band 7

  int unknown_outputs = 0;
  int reset_failures = 0;

  task automatic fail(input string what);
    reset_failures++;
    $display("FAIL %s (t = %0t)", what, $time);
  endtask

  task automatic count_unknown(input string name, input logic [7:0] value, input int width);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) begin
        unknown_outputs++;
        $display("UNKNOWN %s[%0d] = %b (t = %0t)", name, i, value[i], $time);
      end
  endtask

  task automatic expect_value(input string name, input logic [7:0] value, input logic [7:0] wanted);
    if (value !== wanted) fail($sformatf("%s reads %h, reset value %h", name, value, wanted));
  endtask

  // every output bit, and the register map read back at all eight addresses
  task automatic check_outputs(input string label);
    logic [7:0] wanted[8];
    wanted = '{8'h00, 8'h00, 8'h10, 8'h00, 8'hf8, 8'h08, 8'h00, 8'h00};

    count_unknown({label, " band"}, {5'b0, band}, 3);
    count_unknown({label, " line_reset"}, {7'b0, line_reset}, 1);
    count_unknown({label, " arm"}, {7'b0, arm}, 1);
    count_unknown({label, " cancel_en"}, {7'b0, cancel_en}, 1);
    count_unknown({label, " clk_en"}, {7'b0, clk_en}, 1);
    count_unknown({label, " wgray"}, {2'b0, wgray}, 6);
    count_unknown({label, " rgray"}, {2'b0, rgray}, 6);
    count_unknown({label, " locked"}, {7'b0, locked}, 1);
    count_unknown({label, " cal_fail"}, {7'b0, cal_fail}, 1);

    expect_value({label, " band"}, {5'b0, band}, 8'h00);
    expect_value({label, " line_reset"}, {7'b0, line_reset}, 8'h00);
    expect_value({label, " arm"}, {7'b0, arm}, 8'h00);
    expect_value({label, " cancel_en"}, {7'b0, cancel_en}, 8'h00);
    expect_value({label, " clk_en"}, {7'b0, clk_en}, 8'h00);
    expect_value({label, " wgray"}, {2'b0, wgray}, 8'h00);
    expect_value({label, " rgray"}, {2'b0, rgray}, 8'h18);
    expect_value({label, " locked"}, {7'b0, locked}, 8'h00);
    expect_value({label, " cal_fail"}, {7'b0, cal_fail}, 8'h00);

    for (int address = 0; address < 8; address++) begin
      @(negedge clk) reg_addr = 3'(address);
      #1;
      count_unknown($sformatf("%s reg_rdata at %0d", label, address), reg_rdata, 8);
      expect_value($sformatf("%s reg_rdata at %0d", label, address), reg_rdata, wanted[address]);
    end
  endtask

  // flags a start of a sequence while the logic should sit in IDLE, once a reset
  bit watch_idle = 1'b0;
  bit left_idle = 1'b0;
  always @(posedge clk)
    if (watch_idle && !left_idle && (line_reset !== 1'b0 || arm !== 1'b0)) begin
      left_idle = 1'b1;
      fail("left IDLE after reset with no write");
    end

  bit seen;

  initial begin
    // power-up with every input at 0
    cycles(3);
    #2 rst_n = 1'b1;
    watch_idle = 1'b1;
    cycles(12);
    check_outputs("first reset");
    watch_idle = 1'b0;

    // run into TRACK with a harmonic restart on the way, so every register holds a non-reset value
    write(3'd1, 8'h2a);
    write(3'd2, 8'h05);
    write(3'd4, 8'h11);
    write(3'd5, 8'h01);
    coarse = 6'b001001;
    write(3'd0, 8'h01);
    @(negedge clk) reg_addr = 3'd3;
    seen = 1'b0;
    for (int i = 0; i < 100 && !seen; i++) begin
      @(posedge clk);
      #1 seen = reg_rdata[2];
    end
    if (!seen) fail("harmonic pattern did not set the sticky harmonic bit before the second reset");
    coarse = 6'b000111;
    seen = 1'b0;
    for (int i = 0; i < 200 && !seen; i++) begin
      @(posedge clk);
      seen = locked;
    end
    if (!seen) fail("no lock before the second reset");
    cycles(8);

    // The chip holds the last CTRL data with reg_write high through reset, and
    // the guard and window outputs are unknown until the line runs again.
    @(negedge clk);
    reg_addr  = 3'd0;
    reg_wdata = CTRL_START;
    if (reg_write !== 1'b1) reg_write = ~reg_write;
    #3 rst_n = 1'b0;
    {coarse, early, late, vctl_low, vctl_high, margin_low, margin_high} = 'x;
    cycles(4);
    #3;
    rst_n = 1'b1;
    left_idle = 1'b0;
    {coarse, early, late, vctl_low, vctl_high, margin_low, margin_high} = {6'b001001, 6'b111111};
    watch_idle = 1'b1;
    cycles(12);
    check_outputs("second reset, reg_write held high");
    watch_idle = 1'b0;

    // the first real toggle after reset is a write
    write(3'd1, 8'h15);
    #1;
    if (reg_rdata !== 8'h15) fail($sformatf("first write after reset: WCODE reads %h, not 15", reg_rdata));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

  initial begin
    #100us;
    $display("FAIL reset test did not finish");
    $fatal(1, "reset test timed out");
  end
endmodule

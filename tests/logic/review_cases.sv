`timescale 1ns / 1ps

module review_cases;
  `include "dll_ctrl_port.svh"
  logic [5:0] coarse = 6'b000111;

  dll_ctrl dut (.*);

  always #5 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  task automatic start(input logic [2:0] start_band);
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk) rst_n = 1'b1;
    cycles(6);
    write(3'd4, 8'h11);
    write(3'd5, 8'h01);
    write(3'd0, {2'b00, start_band, 3'b101});
  endtask

  // waits for a band value, with a bound so a wrong path cannot hang the run
  task automatic wait_band(input logic [2:0] value, input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      seen = (band == value) && !line_reset;
    end
  endtask

  task automatic wait_locked(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      seen = locked;
    end
  endtask

  bit seen;
  time clk_en_fell, reset_rose, stopped_at;

  initial begin
    // harmonic pattern with vctl_low in the last band aborts to band 0, never FAIL
    coarse   = 6'b001001;
    vctl_low = 1'b1;
    start(3'd7);
    wait_band(3'd0, 60, seen);
    check(seen, "harmonic with vctl_low in band 7 restarts at band 0");
    check(!cal_fail, "harmonic with vctl_low does not fail calibration");
    @(negedge clk) reg_addr = 3'd3;
    #1 check(reg_rdata[2], "harmonic status bit is set");
    vctl_low = 1'b0;

    // every LOCKING timeout restarts at band 0
    coarse = 6'b000111;
    start(3'd3);
    wait (dut.state == dut.LOCKING);
    early = 1'b1;
    wait_band(3'd0, 80, seen);
    check(seen, "LOCKING timeout restarts at band 0");
    check(!locked && !cal_fail, "no lock and no failure after the timeout");
    early = 1'b0;

    // leaving TRACK stops the output clocks two cycles before the line is disturbed
    start(3'd2);
    wait_locked(80, seen);
    check(seen && clk_en, "clk_en is high in TRACK");
    vctl_low = 1'b1;
    @(negedge clk_en) clk_en_fell = $time;
    @(posedge line_reset) reset_rose = $time;
    check(band == 3'd3, "vctl_low held in TRACK moves to the next slower band");
    check(reset_rose - clk_en_fell >= 20, "line_reset rises at least two cycles after clk_en falls");
    vctl_low = 1'b0;

    // a lock below the inner window moves once to the slower band, and is not moved back
    margin_low = 1'b1;
    start(3'd2);
    wait_band(3'd3, 60, seen);
    check(seen, "margin_low at lock moves to the next slower band");
    margin_low  = 1'b0;
    margin_high = 1'b1;
    wait_locked(80, seen);
    check(seen && band == 3'd3, "margin_high after an upward move locks without moving back");
    margin_high = 1'b0;

    // a lock above the inner window in a middle band moves to the faster band
    margin_high = 1'b1;
    start(3'd4);
    wait_band(3'd3, 60, seen);
    check(seen, "margin_high at lock moves to the next faster band");
    margin_high = 1'b0;
    wait_locked(80, seen);
    check(seen && band == 3'd3, "the faster band locks");

    // fb stopped in TRACK: the output clocks stop, then the line restarts at band 0 bypassed
    start(3'd2);
    wait_locked(80, seen);
    cycles(100);
    @(negedge clk) reg_addr = 3'd6;
    #1 check(reg_rdata == 8'h00, "a lock that holds leaves fb_lost clear");
    fb_running = 1'b0;
    stopped_at = $time;
    @(negedge clk_en) clk_en_fell = $time;
    @(posedge line_reset) reset_rose = $time;
    check(band == 3'd0 && !cancel_en && !arm, "fb stopped in TRACK restarts at band 0 with the canceller bypassed");
    check(reset_rose - clk_en_fell >= 20, "line_reset rises at least two cycles after clk_en falls");
    check(reset_rose - stopped_at <= 300, "the restart comes within 30 cycles of fb stopping");
    #1 check(reg_rdata[0], "fb_lost is set");
    @(negedge clk) reg_addr = 3'd3;
    #1 check(reg_rdata[1], "a lock lost to fb stopping sets lock_lost");
    fb_running = 1'b1;
    wait_locked(200, seen);
    check(seen && band == 3'd0, "the loop locks again once fb runs");
    @(negedge clk) reg_addr = 3'd6;
    #1 check(reg_rdata[0], "fb_lost holds");
    write(3'd6, 8'h00);
    #1 check(reg_rdata[0], "writing 0 leaves fb_lost set");
    write(3'd6, 8'h01);
    #1 check(!reg_rdata[0], "writing 1 clears fb_lost");

    // fb stopped from the start in a slow band: the search restarts at band 0
    fb_running = 1'b0;
    start(3'd7);
    wait_band(3'd0, 40, seen);
    check(seen, "fb stopped in band 7 restarts at band 0");
    @(negedge clk) reg_addr = 3'd6;
    #1 check(reg_rdata[0], "fb_lost is set after the restart from band 7");

    // the monitor sleeps in IDLE
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk) rst_n = 1'b1;
    cycles(60);
    check(!line_reset && !arm && reg_rdata == 8'h00, "fb stopped in IDLE leaves the logic idle and fb_lost clear");
    fb_running = 1'b1;

    $display("logic review cases: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "review cases failed");
    $finish;
  end

  initial begin
    #200us;
    $display("FAIL review cases did not finish");
    $display("logic review cases: %0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "review cases timed out");
  end
endmodule

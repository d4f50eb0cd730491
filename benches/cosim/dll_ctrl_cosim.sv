`timescale 1ns / 1ps

// The first node of a d_cosim port list lands on the most significant bit of
// the vector, so both vectors are unpacked in subcircuit port order.
module dll_ctrl_cosim (
    input  logic [26:0] din,
    output logic [28:0] dout
);

  logic       clk, rst_n, reg_write;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [5:0] coarse, wgray, rgray;
  logic       early, late, vctl_low, vctl_high, margin_low, margin_high, fb_div;
  logic [2:0] band;
  logic       line_reset, arm, cancel_en, clk_en, locked, cal_fail;

  assign {clk, rst_n,
          reg_addr[0], reg_addr[1], reg_addr[2],
          reg_wdata[0], reg_wdata[1], reg_wdata[2], reg_wdata[3],
          reg_wdata[4], reg_wdata[5], reg_wdata[6], reg_wdata[7],
          reg_write, coarse,
          early, late, vctl_low, vctl_high, margin_low, margin_high, fb_div} = din;

  assign dout = {reg_rdata[0], reg_rdata[1], reg_rdata[2], reg_rdata[3],
                 reg_rdata[4], reg_rdata[5], reg_rdata[6], reg_rdata[7],
                 band[0], band[1], band[2],
                 line_reset, arm, cancel_en, clk_en,
                 wgray[0], wgray[1], wgray[2], wgray[3], wgray[4], wgray[5],
                 rgray[0], rgray[1], rgray[2], rgray[3], rgray[4], rgray[5],
                 locked, cal_fail};

  dll_ctrl core (
      .clk,
      .rst_n,
      .reg_addr,
      .reg_wdata,
      .reg_write,
      .reg_rdata,
      .coarse,
      .early,
      .late,
      .vctl_low,
      .vctl_high,
      .margin_low,
      .margin_high,
      .fb_div,
      .band,
      .line_reset,
      .arm,
      .cancel_en,
      .clk_en,
      .wgray,
      .rgray,
      .locked,
      .cal_fail
  );

endmodule

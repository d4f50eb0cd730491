.include header.spice
.include cells.spice
.include spice/delay_line.spice
.include stdcells.spice
.include stimulus.spice
.option method=trap klu

* supplies through 2 ohm, the interpolators metered apart
vsup supply 0 {vdd}
rsup supply vdd 2
vinterp vdd vdd_interp 0
vload load_supply 0 {vdd}

* DRAM clock, 50 ohm per side, 80 ps edges
vck_p ck_p_source 0 pulse(0.65 0.85 {clock_delay} 80p 80p {period/2-80p} {period})
vck_n ck_n_source 0 pulse(0.85 0.65 {clock_delay} 80p 80p {period/2-80p} {period})
rck_p ck_p_source ck_p 50
rck_n ck_n_source ck_n 50

* receiver and line
xrx ck_p ck_n line_p line_n logic_clk vdd 0 rx
* div8's input and its route
clogic_clk logic_clk 0 8f
xline line_p line_n vctl b0 b1 b2 vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 ref fb
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 pump_bn pump_bp vdd 0 delay_line

* write and read-strobe interpolators
xwck phase8 phase1 phase2 phase3 phase4 phase5 phase6 phase7 wg0 wg1 wg2 wg3 wg4 wg5 en wck vdd_interp 0 interp
xdqs phase8 phase1 phase2 phase3 phase4 phase5 phase6 phase7 rg0 rg1 rg2 rg3 rg4 rg5 en dqs vdd_interp 0 interp

* outputs into the chip's clock buffers
cwck wck 0 30f
xwck_load wck 0 0 load_supply load_supply wck_buffered sky130_fd_sc_hd__clkbuf_4
cdqs dqs 0 30f
xdqs_load dqs 0 0 load_supply load_supply dqs_buffered sky130_fd_sc_hd__clkbuf_4

* tap outputs into the chip's clock buffers
ctap_out0 tap_out0 0 30f
xtap_out0_load tap_out0 0 0 load_supply load_supply tap_out0_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out1 tap_out1 0 30f
xtap_out1_load tap_out1 0 0 load_supply load_supply tap_out1_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out2 tap_out2 0 30f
xtap_out2_load tap_out2 0 0 load_supply load_supply tap_out2_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out3 tap_out3 0 30f
xtap_out3_load tap_out3 0 0 load_supply load_supply tap_out3_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out4 tap_out4 0 30f
xtap_out4_load tap_out4 0 0 load_supply load_supply tap_out4_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out5 tap_out5 0 30f
xtap_out5_load tap_out5 0 0 load_supply load_supply tap_out5_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out6 tap_out6 0 30f
xtap_out6_load tap_out6 0 0 load_supply load_supply tap_out6_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out7 tap_out7 0 30f
xtap_out7_load tap_out7 0 0 load_supply load_supply tap_out7_buffered sky130_fd_sc_hd__clkbuf_4

* estimated wire loads, as in the closed loop
cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
cw_tap8 tap8 0 10f
cw_tap_out0 tap_out0 0 10f
cw_tap_out1 tap_out1 0 10f
cw_tap_out2 tap_out2 0 10f
cw_tap_out3 tap_out3 0 10f
cw_tap_out4 tap_out4 0 10f
cw_tap_out5 tap_out5 0 10f
cw_tap_out6 tap_out6 0 10f
cw_tap_out7 tap_out7 0 10f
cw_phase1 phase1 0 10f
cw_phase2 phase2 0 10f
cw_phase3 phase3 0 10f
cw_phase4 phase4 0 10f
cw_phase5 phase5 0 10f
cw_phase6 phase6 0 10f
cw_phase7 phase7 0 10f
cw_phase8 phase8 0 10f
cw_ref ref 0 3f
cw_fb fb 0 3f
cw_line_p line_p 0 3f
cw_line_n line_n 0 3f
cw_pump_bn pump_bn 0 5f
cw_pump_bp pump_bp 0 5f

.include stdcells.spice

* supplies through 2 ohm, the line on its own so its power is read apart
vsrx srx 0 {vdd}
rsrx srx vrx 2
vsline sline 0 {vdd}
rsline sline vline 2
vsload sload 0 {vdd}
rsload sload vload 2

* dram clock, 50 ohm per side, 80 ps edges
vckp ckps 0 pulse({cm-swing/2} {cm+swing/2} 0.2n 80p 80p {period/2-80p} {period})
vckn ckns 0 pulse({cm+swing/2} {cm-swing/2} 0.2n 80p 80p {period/2-80p} {period})
rckp ckps ck_p 50
rckn ckns ck_n 50

xrx ck_p ck_n line_p line_n logic_clk vrx 0 rx
xline line_p line_n vctl b0 b1 b2 vline tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 ref fb
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 pump_bn pump_bp vline 0 delay_line

vvctl vctl 0 0.85
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* pump mirror inputs on the bias outputs, the pump's own device sizes
xpumpn pump_nd pump_bn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpumpn pump_nd 0 0.9
xpumpp pump_pd pump_bp vload vload sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
vpumpp pump_pd 0 0.9

* pfd on ref and fb, armed
xpfd ref fb vload up upb dn dnb vload 0 pfd

* estimated routes, as in the loop bench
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
cw_ref ref 0 5f
cw_fb fb 0 5f
cw_line_p line_p 0 3f
cw_line_n line_n 0 3f
cw_logic_clk logic_clk 0 5f

* input gates of the tap consumers, copied from their first devices
* logic clock divider on the receiver, fb divider on tap8, guard clock on tap0
xdiv_p1 vload logic_clk vload vload sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xdiv_n1 0 logic_clk 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76
xfbdiv_p1 vload tap8 vload vload sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xfbdiv_n1 0 tap8 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76
xgref_p vload tap0 vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgref_n 0 tap0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* guard sampling flops on taps 1 2 3 5 6 7 and its fb inverter on tap8
xg1_p vload tap1 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1_n 0 tap1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_p vload tap2 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2_n 0 tap2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg3_p vload tap3 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg3_n 0 tap3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg5_p vload tap5 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg5_n 0 tap5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg6_p vload tap6 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg6_n 0 tap6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg7_p vload tap7 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg7_n 0 tap7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg8_p vload tap8 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg8_n 0 tap8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* canceller phase logic on taps 2 3 4 7
xc2_p vload tap2 vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2_n 0 tap2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3_p vload tap3 vload vload sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.82 as=0.82 pd=7.32 ps=7.32
xc3_n 0 tap3 0 0 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.41 as=0.41 pd=3.66 ps=3.66
xc4_p vload tap4 vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_n 0 tap4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc7_p vload tap7 vload vload sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xc7_n 0 tap7 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.36 as=0.36 pd=3.36 ps=3.36

* both interpolators on every phase output
* Their tap mux moves 20 to 150 fF with the code, so each phase output carries the mean
* measured at the loop bench's codes (write 0, read 16), about 45 fF.
xi1 phase1 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi2 phase2 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi3 phase3 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi4 phase4 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi5 phase5 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi6 phase6 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi7 phase7 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xi8 phase8 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* tap outputs into the chip's clock buffers, as wck and dqs in the loop bench
ctap_out0 tap_out0 0 30f
xtap_out0_load tap_out0 0 0 vload vload tap_out0_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out1 tap_out1 0 30f
xtap_out1_load tap_out1 0 0 vload vload tap_out1_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out2 tap_out2 0 30f
xtap_out2_load tap_out2 0 0 vload vload tap_out2_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out3 tap_out3 0 30f
xtap_out3_load tap_out3 0 0 vload vload tap_out3_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out4 tap_out4 0 30f
xtap_out4_load tap_out4 0 0 vload vload tap_out4_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out5 tap_out5 0 30f
xtap_out5_load tap_out5 0 0 vload vload tap_out5_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out6 tap_out6 0 30f
xtap_out6_load tap_out6 0 0 vload vload tap_out6_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out7 tap_out7 0 30f
xtap_out7_load tap_out7 0 0 vload vload tap_out7_buffered sky130_fd_sc_hd__clkbuf_4

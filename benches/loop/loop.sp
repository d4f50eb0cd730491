cobalt-strobe closed loop on transistors
* run by benches/loop/loop.sh inside a run folder that holds header.spice, cells.spice,
* stimulus.spice and links to the project's spice/ and benches/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.include spice/strobe_dll.spice
.include stdcells.spice
.include benches/cosim/dll_ctrl_cosim.spice
.include stimulus.spice
.include benches/loop/wires.spice
.option method=trap klu

* supplies through 2 ohm
vsup supply 0 {vdd}
rsup supply vdd 2
vlogic logic_supply 0 {vdd}
rlogic logic_supply vdd_logic 2

* DRAM clock from the stimulus, 50 ohm per side
rck_p ck_p_source ck_p 50
rck_n ck_n_source ck_n 50

xdll ck_p ck_n b0 b1 b2 arm line_reset cancel_en clk_en
+ wg0 wg1 wg2 wg3 wg4 wg5 rg0 rg1 rg2 rg3 rg4 rg5
+ clk_div fb_div coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 early late
+ vctl_low vctl_high margin_low margin_high wck dqs
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 vdd 0 strobe_dll

xctrl clk_div rst_n a0 a1 a2 w0 w1 w2 w3 w4 w5 w6 w7 reg_write
+ coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 early late vctl_low vctl_high margin_low margin_high fb_div
+ r0 r1 r2 r3 r4 r5 r6 r7 b0 b1 b2 line_reset arm cancel_en clk_en
+ wg0 wg1 wg2 wg3 wg4 wg5 rg0 rg1 rg2 rg3 rg4 rg5 locked cal_fail vdd_logic 0 dll_ctrl_cosim

* output clocks into the chip's clock buffers
cwck wck 0 30f
xwck_load wck 0 0 vdd_logic vdd_logic wck_buffered sky130_fd_sc_hd__clkbuf_4
cdqs dqs 0 30f
xdqs_load dqs 0 0 vdd_logic vdd_logic dqs_buffered sky130_fd_sc_hd__clkbuf_4

* tap outputs into the chip's clock buffers
ctap_out0 tap_out0 0 30f
xtap_out0_load tap_out0 0 0 vdd_logic vdd_logic tap_out0_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out1 tap_out1 0 30f
xtap_out1_load tap_out1 0 0 vdd_logic vdd_logic tap_out1_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out2 tap_out2 0 30f
xtap_out2_load tap_out2 0 0 vdd_logic vdd_logic tap_out2_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out3 tap_out3 0 30f
xtap_out3_load tap_out3 0 0 vdd_logic vdd_logic tap_out3_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out4 tap_out4 0 30f
xtap_out4_load tap_out4 0 0 vdd_logic vdd_logic tap_out4_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out5 tap_out5 0 30f
xtap_out5_load tap_out5 0 0 vdd_logic vdd_logic tap_out5_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out6 tap_out6 0 30f
xtap_out6_load tap_out6 0 0 vdd_logic vdd_logic tap_out6_buffered sky130_fd_sc_hd__clkbuf_4
ctap_out7 tap_out7 0 30f
xtap_out7_load tap_out7 0 0 vdd_logic vdd_logic tap_out7_buffered sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
set xtrtol=7
save v(xdll.xline.d0p) v(xdll.xline.d0n) v(xdll.xline.d8p) v(xdll.xline.d8n) v(dqs) v(wck)
+ v(xdll.ref) v(xdll.tap2) v(xdll.tap4) v(xdll.fb)
+ v(supply) i(vsup) v(xdll.vctl) v(line_reset) v(arm) v(cancel_en) v(clk_en) v(locked) v(cal_fail)
+ v(b0) v(b1) v(b2) v(clk_div) v(fb_div) v(r0)
tran $&step $&stop 0 $&step
let d0 = v(xdll.xline.d0p) - v(xdll.xline.d0n)
let d8 = v(xdll.xline.d8p) - v(xdll.xline.d8n)
let psup = -v(supply) * i(vsup)
* tap0 and tap8 are read where the PFD takes them
let tap0 = v(xdll.ref)
let tap2 = v(xdll.tap2)
let tap4 = v(xdll.tap4)
let tap8 = v(xdll.fb)
let vctl = v(xdll.vctl)
set wr_singlescale
set wr_vecnames
wrdata loop.txt d0 d8 tap0 tap2 tap4 tap8 dqs psup locked cal_fail cancel_en vctl
wrdata trace.txt v(xdll.vctl) line_reset arm cancel_en clk_en locked cal_fail b0 b1 b2 wck clk_div fb_div r0
quit
.endc
.end

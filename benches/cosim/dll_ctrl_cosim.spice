* dll_ctrl in d_cosim with transistor output drivers

* two-inverter output driver
.subckt dll_ctrl_driver in out vdd vss
* first stage loads only the bridge
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 100 ps edges into a few tens of fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_ctrl_driver

.subckt dll_ctrl_cosim clk rst_n a0 a1 a2 w0 w1 w2 w3 w4 w5 w6 w7 reg_write
+ c5 c4 c3 c2 c1 c0 early late vctl_low vctl_high margin_low margin_high fb_div
+ r0 r1 r2 r3 r4 r5 r6 r7 b0 b1 b2 line_reset arm cancel_en clk_en
+ wg0 wg1 wg2 wg3 wg4 wg5 rg0 rg1 rg2 rg3 rg4 rg5 locked cal_fail vdd vss

* input bridges
ain [clk rst_n a0 a1 a2 w0 w1 w2 w3 w4 w5 w6 w7 reg_write
+ c5 c4 c3 c2 c1 c0 early late vctl_low vctl_high margin_low margin_high fb_div]
+ [dclk drst_n da0 da1 da2 dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dreg_write
+ dc5 dc4 dc3 dc2 dc1 dc0 dearly dlate dvctl_low dvctl_high dmargin_low dmargin_high dfb_div]
+ dll_ctrl_in
* A single threshold keeps the bridge from passing an unknown state, which
* the Verilator shim would read as 1.
.model dll_ctrl_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* logic
acore [dclk drst_n da0 da1 da2 dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dreg_write
+ dc5 dc4 dc3 dc2 dc1 dc0 dearly dlate dvctl_low dvctl_high dmargin_low dmargin_high dfb_div]
+ [dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 db0 db1 db2 dline_reset darm dcancel_en dclk_en
+ dwg0 dwg1 dwg2 dwg3 dwg4 dwg5 drg0 drg1 drg2 drg3 drg4 drg5 dlocked dcal_fail]
+ dll_ctrl_logic
* The library path is relative to the directory ngspice runs in. A deck run
* elsewhere must use a copy of this file with this one line rewritten to the
* absolute path.
.model dll_ctrl_logic d_cosim simulation="build/cosim/dll_ctrl_cosim.so" delay=100p

* output bridges
aout [dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7] [r0 r1 r2 r3 r4 r5 r6 r7] dll_ctrl_out
adrive [db0 db1 db2 dline_reset darm dcancel_en dclk_en
+ dwg0 dwg1 dwg2 dwg3 dwg4 dwg5 drg0 drg1 drg2 drg3 drg4 drg5 dlocked dcal_fail]
+ [xb0 xb1 xb2 xline_reset xarm xcancel_en xclk_en
+ xwg0 xwg1 xwg2 xwg3 xwg4 xwg5 xrg0 xrg1 xrg2 xrg3 xrg4 xrg5 xlocked xcal_fail]
+ dll_ctrl_out
* Bridge levels are fixed at 1.8 V, so the drivers restore the corner supply.
.model dll_ctrl_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* output drivers
xdb0 xb0 b0 vdd vss dll_ctrl_driver
xdb1 xb1 b1 vdd vss dll_ctrl_driver
xdb2 xb2 b2 vdd vss dll_ctrl_driver
xdline_reset xline_reset line_reset vdd vss dll_ctrl_driver
xdarm xarm arm vdd vss dll_ctrl_driver
xdcancel_en xcancel_en cancel_en vdd vss dll_ctrl_driver
xdclk_en xclk_en clk_en vdd vss dll_ctrl_driver
xdwg0 xwg0 wg0 vdd vss dll_ctrl_driver
xdwg1 xwg1 wg1 vdd vss dll_ctrl_driver
xdwg2 xwg2 wg2 vdd vss dll_ctrl_driver
xdwg3 xwg3 wg3 vdd vss dll_ctrl_driver
xdwg4 xwg4 wg4 vdd vss dll_ctrl_driver
xdwg5 xwg5 wg5 vdd vss dll_ctrl_driver
xdrg0 xrg0 rg0 vdd vss dll_ctrl_driver
xdrg1 xrg1 rg1 vdd vss dll_ctrl_driver
xdrg2 xrg2 rg2 vdd vss dll_ctrl_driver
xdrg3 xrg3 rg3 vdd vss dll_ctrl_driver
xdrg4 xrg4 rg4 vdd vss dll_ctrl_driver
xdrg5 xrg5 rg5 vdd vss dll_ctrl_driver
xdlocked xlocked locked vdd vss dll_ctrl_driver
xdcal_fail xcal_fail cal_fail vdd vss dll_ctrl_driver
.ends dll_ctrl_cosim

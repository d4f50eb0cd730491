.subckt strobe_dll ck_p ck_n b0 b1 b2 arm line_reset cancel_en clk_en
+ wg0 wg1 wg2 wg3 wg4 wg5 rg0 rg1 rg2 rg3 rg4 rg5
+ clk_div fb_div coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 early late
+ vctl_low vctl_high margin_low margin_high wck dqs
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 vdd vss

* receiver and line
xrx ck_p ck_n line_p line_n logic_clk vdd vss rx
xline line_p line_n vctl b0 b1 b2 cancel_on_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 ref fb
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 pump_bn pump_bp vdd vss delay_line

* phase detector, pump and loop filter
xpfd ref fb arm up upb dn dnb vdd vss pfd
xpump up upb dn dnb pump_bn pump_bp pump_out vdd vss pump
xcanceller pump_out vctl tap2 tap3 tap4 tap7 cancel_en line_reset cancel_on_b vdd vss canceller
xwindow vctl vctl_low vctl_high margin_low margin_high vdd vss window

* output clocks
xwck phase8 phase1 phase2 phase3 phase4 phase5 phase6 phase7 wg0 wg1 wg2 wg3 wg4 wg5 clk_en wck vdd vss interp
xdqs phase8 phase1 phase2 phase3 phase4 phase5 phase6 phase7 rg0 rg1 rg2 rg3 rg4 rg5 clk_en dqs vdd vss interp

* logic clock, fb monitor and false-lock guard
* The logic clock comes from the receiver, which toggles in every band. fb's side is divided by 64
* so that clk_div samples each level at least four times and the logic sees fb stop.
xdiv logic_clk clk_div vdd vss div8
xfbdiv tap8 fb_div8 vdd vss div8
xfbdiv64 fb_div8 fb_div vdd vss div8
xguard tap0 tap1 tap2 tap3 tap5 tap6 tap7 tap8 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ early late vdd vss guard
.ends strobe_dll

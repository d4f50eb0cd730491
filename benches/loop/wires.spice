* estimated wire loads between blocks of strobe_dll, at about 0.1 fF/um of route
* taps run to the guard, both interpolators, the canceller and the PFD (about 100 um each)
cw_tap0 xdll.tap0 0 10f
cw_tap1 xdll.tap1 0 10f
cw_tap2 xdll.tap2 0 10f
cw_tap3 xdll.tap3 0 10f
cw_tap4 xdll.tap4 0 10f
cw_tap5 xdll.tap5 0 10f
cw_tap6 xdll.tap6 0 10f
cw_tap7 xdll.tap7 0 10f
cw_tap8 xdll.tap8 0 10f
* tap outputs run to the IP's edge (about 100 um each)
cw_tap_out0 tap_out0 0 10f
cw_tap_out1 tap_out1 0 10f
cw_tap_out2 tap_out2 0 10f
cw_tap_out3 tap_out3 0 10f
cw_tap_out4 tap_out4 0 10f
cw_tap_out5 tap_out5 0 10f
cw_tap_out6 tap_out6 0 10f
cw_tap_out7 tap_out7 0 10f
* phases run to both interpolators (about 100 um each)
cw_phase1 xdll.phase1 0 10f
cw_phase2 xdll.phase2 0 10f
cw_phase3 xdll.phase3 0 10f
cw_phase4 xdll.phase4 0 10f
cw_phase5 xdll.phase5 0 10f
cw_phase6 xdll.phase6 0 10f
cw_phase7 xdll.phase7 0 10f
cw_phase8 xdll.phase8 0 10f
* ref and fb run the same short length to the PFD
cw_ref xdll.ref 0 3f
cw_fb xdll.fb 0 3f
* receiver to line, short and local
cw_line_p xdll.line_p 0 3f
cw_line_n xdll.line_n 0 3f
* loop nodes
cw_vctl xdll.vctl 0 5f
cw_pump_out xdll.pump_out 0 3f
cw_up xdll.up 0 2f
cw_upb xdll.upb 0 2f
cw_dn xdll.dn 0 2f
cw_dnb xdll.dnb 0 2f
cw_pump_bn xdll.pump_bn 0 5f
cw_pump_bp xdll.pump_bp 0 5f
* logic clock root and the logic's inputs (wire and one standard-cell input each)
cw_clk_div clk_div 0 20f
cw_coarse5 coarse5 0 5f
cw_coarse4 coarse4 0 5f
cw_coarse3 coarse3 0 5f
cw_coarse2 coarse2 0 5f
cw_coarse1 coarse1 0 5f
cw_coarse0 coarse0 0 5f
cw_early early 0 5f
cw_late late 0 5f
cw_vctl_low vctl_low 0 5f
cw_vctl_high vctl_high 0 5f
cw_margin_low margin_low 0 5f
cw_margin_high margin_high 0 5f

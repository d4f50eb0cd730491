pump and canceller in the closed loop, bypassed then on
* run by benches/pump/pump.sh inside a run folder that holds header.spice, cells.spice,
* loop_stimulus.spice and a link to the project's spice/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.include stdcells.spice
.include loop_stimulus.spice
* Default solver, because KLU fails the first time step from some operating
* points of this deck.
.option method=trap

* supplies through 2 ohm
* The PFD, pump and canceller take their own supply pins behind zero-volt
* sources, so their current is read apart from the line's.
vsup supply 0 {vdd}
rsup supply vdd 2
vpfd_pin vdd vdd_pfd 0
vpump_pin vdd vdd_pump 0
vcanceller_pin vdd vdd_canceller 0
vload load_supply 0 {vdd}
rload load_supply vload 2

* DRAM clock, 50 ohm per side, 80 ps edges
vck_p ck_p_source 0 pulse(0.65 0.85 0 80p 80p {period/2-80p} {period})
vck_n ck_n_source 0 pulse(0.85 0.65 0 80p 80p {period/2-80p} {period})
rck_p ck_p_source ck_p 50
rck_n ck_n_source ck_n 50

* control inputs with 100 ps edges
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vline_reset line_reset 0 0
varm arm 0 pwl(0 0 {arm_time} 0 {arm_time+100p} {vdd})
vcancel_en cancel_en 0 pwl(0 0 {enable_time} 0 {enable_time+100p} {vdd})

* loop
xrx ck_p ck_n line_p line_n logic_clk vdd 0 rx
* div8's input and its route
clogic_clk logic_clk 0 8f
xline line_p line_n vctl b0 b1 b2 cancel_on_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 ref fb
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 pump_bn pump_bp vdd 0 delay_line
xpfd ref fb arm up upb dn dnb vdd_pfd 0 pfd
xpump up upb dn dnb pump_bn pump_bp pump_out vdd_pump 0 pump
xcanceller pump_out vctl tap2 tap3 tap4 tap7 cancel_en line_reset cancel_on_b vdd_canceller 0 canceller
xwindow vctl vctl_low vctl_high margin_low margin_high vdd 0 window

* tap loads
* The taps carry the guard, the canceller and div8, the phases both interpolators, each
* estimated as 40 fF with its route. ref and fb carry the PFD alone.
ctap0 tap0 0 40f
ctap1 tap1 0 40f
ctap2 tap2 0 40f
ctap3 tap3 0 40f
ctap4 tap4 0 40f
ctap5 tap5 0 40f
ctap6 tap6 0 40f
ctap7 tap7 0 40f
ctap8 tap8 0 40f
cphase1 phase1 0 40f
cphase2 phase2 0 40f
cphase3 phase3 0 40f
cphase4 phase4 0 40f
cphase5 phase5 0 40f
cphase6 phase6 0 40f
cphase7 phase7 0 40f
cphase8 phase8 0 40f
cw_ref ref 0 3f
cw_fb fb 0 3f

* tap outputs into the chip's clock buffers with their routes, as in the loop bench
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
cw_tap_out0 tap_out0 0 10f
cw_tap_out1 tap_out1 0 10f
cw_tap_out2 tap_out2 0 10f
cw_tap_out3 tap_out3 0 10f
cw_tap_out4 tap_out4 0 10f
cw_tap_out5 tap_out5 0 10f
cw_tap_out6 tap_out6 0 10f
cw_tap_out7 tap_out7 0 10f

* wire loads of the loop nodes, as in the loop run
cw_vctl vctl 0 5f
cw_pump_out pump_out 0 3f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_pump_bn pump_bn 0 5f
cw_pump_bp pump_bp 0 5f
cw_vctl_low vctl_low 0 5f
cw_vctl_high vctl_high 0 5f
cw_margin_low margin_low 0 5f
cw_margin_high margin_high 0 5f

* start near the lock point, the canceller's capacitors follow through its held switches
.ic v(vctl)={vctl_start}

.control
set num_threads=1
save v(vctl) v(ref) v(fb) v(cancel_en) i(vpfd_pin) i(vpump_pin) i(vcanceller_pin) v(vdd)
tran $&step $&stop 0 $&step
let control = v(vctl)
let enable = v(cancel_en)
let p_pfd = v(vdd) * i(vpfd_pin)
let p_pump = v(vdd) * i(vpump_pin)
let p_canceller = v(vdd) * i(vcanceller_pin)
set wr_singlescale
set wr_vecnames
wrdata loop.txt control ref fb enable p_pfd p_pump p_canceller
quit
.endc
.end

.subckt delay_line line_p line_n vctl b0 b1 b2 cancel_on_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 ref fb
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 pump_bn pump_bp vdd vss

xbias vctl b0 b1 b2 cancel_on_b vbn vbp pump_bn pump_bp vdd vss replica_bias

* stages, lead, stage0 and stage9 dummies
* The receiver's rail-to-rail edges are faster than a starved stage's, so a lead stage shapes them before stage0 and tap0 sees the edge of every later tap.
xlead line_p line_n vbn vbp b0 b1 b2 dlp dln vdd vss delay_stage
xstage0 dlp dln vbn vbp b0 b1 b2 d0p d0n vdd vss delay_stage
xstage1 d0p d0n vbn vbp b0 b1 b2 d1p d1n vdd vss delay_stage
xstage2 d1p d1n vbn vbp b0 b1 b2 d2p d2n vdd vss delay_stage
xstage3 d2p d2n vbn vbp b0 b1 b2 d3p d3n vdd vss delay_stage
xstage4 d3p d3n vbn vbp b0 b1 b2 d4p d4n vdd vss delay_stage
xstage5 d4p d4n vbn vbp b0 b1 b2 d5p d5n vdd vss delay_stage
xstage6 d5p d5n vbn vbp b0 b1 b2 d6p d6n vdd vss delay_stage
xstage7 d6p d6n vbn vbp b0 b1 b2 d7p d7n vdd vss delay_stage
xstage8 d7p d7n vbn vbp b0 b1 b2 d8p d8n vdd vss delay_stage
xstage9 d8p d8n vbn vbp b0 b1 b2 d9p d9n vdd vss delay_stage

* taps
* Tap0 gives ref and the first tap output, taps 1 to 7 a phase and a tap output, and tap8 the
* interpolators' phase 0 and fb. Ref and fb come from the same driver of their buffers, and so
* do the phases.
xtap0 d0p d0n tap0 tap_out0 ref vdd vss tap_buf
xtap1 d1p d1n tap1 phase1 tap_out1 vdd vss tap_buf
xtap2 d2p d2n tap2 phase2 tap_out2 vdd vss tap_buf
xtap3 d3p d3n tap3 phase3 tap_out3 vdd vss tap_buf
xtap4 d4p d4n tap4 phase4 tap_out4 vdd vss tap_buf
xtap5 d5p d5n tap5 phase5 tap_out5 vdd vss tap_buf
xtap6 d6p d6n tap6 phase6 tap_out6 vdd vss tap_buf
xtap7 d7p d7n tap7 phase7 tap_out7 vdd vss tap_buf
xtap8 d8p d8n tap8 phase8 fb vdd vss tap_buf

* stage9 load
* Stage9 drives only copies of a tap buffer's input inverter and its dummy, so its input, Miller
* charge included, loads stage8 as every other stage loads its predecessor. The rest of a tap
* buffer after them moves stage8 by 0.01 ps at most, and no load at all by 0.14 to 0.26 ps.
* same as the tap buffer's input inverter
xpa9 mid9 d9p vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
* same as the tap buffer's input inverter
xna9 mid9 d9p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
* same as the tap buffer's dummy on in_n, gates only
xpd9 vdd d9n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
* same as the tap buffer's dummy on in_n, gates only
xnd9 vss d9n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends delay_line

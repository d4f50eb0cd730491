.subckt rx ck_p ck_n line_p line_n logic_clk vdd vss

* n-pair gate shift
* The n pair takes its gates from a divider that lifts each input to about 0.9 to 1.1 V, because at ss, -40 C and 1.71 V it is nearly off at the input's own levels. The capacitor across the input leg passes the edges at about 0.75 of their size.
* input leg, about 166 kohm
xrinp ck_p gate_p vss sky130_fd_pr__res_high_po_0p35 l=166
* pull-up leg, about 146 kohm
xrupp vdd gate_p vss sky130_fd_pr__res_high_po_0p35 l=146
* pull-down leg, about 233 kohm, keeps the gate near 1.1 V at most at 1.89 V
xrdnp gate_p vss vss sky130_fd_pr__res_high_po_0p35 l=233
* about 100 fF, several times the pair's gate
xcinp ck_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* same as xrinp
xrinn ck_n gate_n vss sky130_fd_pr__res_high_po_0p35 l=166
* same as xrupp
xrupn vdd gate_n vss sky130_fd_pr__res_high_po_0p35 l=146
* same as xrdnp
xrdnn gate_n vss vss sky130_fd_pr__res_high_po_0p35 l=233
* same as xcinp
xcinn ck_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* input pairs
* wide, for gain at the low end of the tail current
xnip amp_n gate_p tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xnip
xnin amp_p gate_n tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low threshold, so the p half still conducts at 0.9 V common mode and 1.71 V
xpip amp_n ck_p tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xpip
xpin amp_p ck_n tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails
* about 4.9 kohm, 35 to 65 uA from the shifted gate level with no headroom lost to a current source
xrtail tail_n vss vss sky130_fd_pr__res_high_po_0p35 l=4
* wide, so the common-mode loop sets the p current with little headroom
xptail tail_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common-mode loop
* The loop holds the mean of amp_p and amp_n at the trip point of an inverter replica, because the pair alone moves it by 0.3 V over the input range and the inverters below would then skew the duty cycle.
* about 44 kohm, light against the pair output; res_xhigh_po is avoided, its voltage coefficient overflows in gmin stepping
xrsp amp_p sense vss sky130_fd_pr__res_high_po_0p35 l=43.2
* same as xrsp
xrsn amp_n sense vss sky130_fd_pr__res_high_po_0p35 l=43.2
* replica of the mid inverters at their 1.5 to 1 ratio, scaled down for its standing current
xptrip trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* minimum width
xntrip trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low threshold, so the pair conducts with its gates near 0.8 V at ss and -40 C
xnes mirror sense error vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xnes
xnet cmfb trip error vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small, so the mirror pole stays well above the loop bandwidth
xpem mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xpem
xpeo cmfb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, a few microamperes from the trip voltage; low threshold as the pair
xnetail error trip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The loop settles within about 20 ns of the clock's start, so a bench measures after that.
* about 290 fF, the dominant pole of the loop
xccmfb cmfb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* mid inverters
* 1.5 to 1, so the trip point sits near the output common mode at every corner
xpmp mid_p amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* fixed by xpmp and the ratio
xnmp mid_p amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpmp
xpmn mid_n amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as xnmp
xnmn mid_n amp_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid cross-coupling
* The latch is under half the strength of the inverters that drive it. An equal latch held its state at fs and at 0.6 V common mode with 200 mV, where the pair moves the mid inverter inputs only 0.2 to 0.4 V either side of their trip point.
* 1.5 times xnxp
xpxp mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* minimum width
xnxp mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xpxp
xpxn mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* same as xnxp
xnxn mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
* sized for stage0 and the line_p route, p set for line_p and line_n to cross near mid-supply
xpop line_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* sized for stage0 and the line_p route
xnop line_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xpop
xpon line_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* same as xnop
xnon line_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output cross-coupling
* half of xpop
xpyp line_p line_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* half of xnop
xnyp line_p line_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpyp
xpyn line_n line_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* same as xnyp
xnyn line_n line_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic clock buffer
* div8 is clocked here rather than from a tap, because a slow band at 800 MHz swallows every
* edge before tap4 while the receiver's output still toggles. A small inverter senses line_p
* and an equal dummy loads line_n, so the lead stage sees both sides alike.
* about 1.5 fF on line_p, small against the lead stage and the route
xplc logic_mid line_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half the pfet
xnlc logic_mid line_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xplc, gates only
xpld vdd line_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as xnlc, gates only
xnld vss line_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fanout of about three into div8's first stage and its route
xpbc logic_clk logic_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* half the pfet
xnbc logic_clk logic_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends rx

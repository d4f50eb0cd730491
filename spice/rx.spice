.subckt rx ck_p ck_n line_p line_n vdd vss

* complementary input pair
* The n and p pairs share each input, so one of them keeps the gain from 0.6 to 0.9 V of common mode.
* wide, so the n half still conducts at 0.6 V common mode
xnip amp_n ck_p tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xnip
xnin amp_p ck_n tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* equal to the nfet width, the p half carries the gain at low common mode
xpip amp_n ck_p tail_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xpip
xpin amp_p ck_n tail_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tails on cmfb
* as wide as the pair, so it drops little headroom at 0.6 V common mode
xntail tail_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice xntail, for equal n and p current near mid-supply
xptail tail_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common-mode loop
* The loop holds the mean of amp_p and amp_n at the trip point of an inverter replica, because the pair alone moves it by 0.3 V over the input range and the inverters below would then skew the duty cycle.
* about 44 kohm, light against the pair output; res_xhigh_po is avoided, its voltage coefficient overflows in gmin stepping
xrsp amp_p sense vss sky130_fd_pr__res_high_po_0p35 l=43.2
* same as xrsp
xrsn amp_n sense vss sky130_fd_pr__res_high_po_0p35 l=43.2
* replica of the mid inverters at their 2 to 1 ratio, scaled down for its standing current
xptrip trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half of xptrip, the mid inverter ratio
xntrip trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, low gain keeps the loop slow
xnes mirror sense error vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xnes
xnet cmfb trip error vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small, so the mirror pole stays well above the loop bandwidth
xpem mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xpem
xpeo cmfb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, about a microampere from the trip voltage
xnetail error trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The loop settles within about 20 ns of the clock's start, so a bench measures after that.
* about 290 fF, the dominant pole of the loop
xccmfb cmfb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* mid inverters
* 2 to 1, the ratio that xptrip and xntrip copy
xpmp mid_p amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of xpmp
xnmp mid_p amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpmp
xpmn mid_n amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xnmp
xnmn mid_n amp_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid cross-coupling
* Each pair is as strong as the inverters that drive it, so it averages the edge times of the two halves. It still toggles because both halves switch together.
* equal to xpmp
xpxp mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to xnmp
xnxp mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpxp
xpxn mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xnxp
xnxn mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

.ends rx

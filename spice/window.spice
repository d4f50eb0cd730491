.subckt window vctl vctl_low vctl_high margin_low margin_high vdd vss

* reference string
xr0 vss ref_low vss sky130_fd_pr__res_high_po_0p35 l=183.1 $ 0.55 V, lengths in proportion to the tap steps after the head resistance
xr1 ref_low ref_mlow vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 0.61 V
xr2 ref_mlow ref_mhigh vss sky130_fd_pr__res_high_po_0p35 l=159.5 $ 1.09 V
xr3 ref_mhigh ref_high vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 1.15 V
xr4 ref_high vdd vss sky130_fd_pr__res_high_po_0p35 l=216.4 $ about 3 uA in the string
xc0 ref_low vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds the tap while a comparator output swings
xc1 ref_mlow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xc0
xc2 ref_mhigh vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xc0
xc3 ref_high vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xc0

* bias
* res_xhigh_po is avoided in this block, because its voltage coefficient overflows during gmin stepping of the loop deck.
xrb vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=262 $ about 4 uA
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the tail width, so every copy carries half the reference current
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:2 into the pfet bias
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, copied by every pfet tail and the hysteresis sources

* comparators
xlow vctl ref_low vctl_low nbias pbias vdd vss window_below
xmlow vctl ref_mlow margin_low nbias pbias vdd vss window_below
xmhigh vctl ref_mhigh margin_high nbias pbias vdd vss window_above
xhigh vctl ref_high vctl_high nbias pbias vdd vss window_above

.ends window

.subckt window_below in ref out nbias pbias vdd vss

* input pair
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the bias pfet
xin da in tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, for little load and kickback on vctl
xref db ref tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin

* mirror load
* The output is taken on the reference side, so the vctl device drain never swings.
xda da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against offset
xdb db da vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xda

* hysteresis
* While asserted, about 7 % of the tail current is drawn from db, so vctl must rise past the reference by the hysteresis to release.
xhs hs nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the hysteresis against the tail
xhw db out hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* output
xp1 out db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives a synchronizer input, half-micron channel limits crowbar current on a slow db
xn1 out db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xp1

.ends window_below

.subckt window_above in ref out nbias pbias vdd vss

* input pair
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the bias nfet
xin da in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, for little load and kickback on vctl
xref db ref tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin

* mirror load
xda da da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against offset
xdb db da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xda

* hysteresis
* While asserted, about 8 % of the tail current is fed into db, so vctl must fall past the reference by the hysteresis to release.
xhs hs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the hysteresis against the tail
xhw db nb hs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* output
xp1 nb db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel limits crowbar current on a slow db
xn1 nb db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xp1
xp2 out nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives a synchronizer input and its wire
xn2 out nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xp2

.ends window_above

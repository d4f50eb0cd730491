* two-device cell and a resistor, instantiated three times under top, for the area test of model_fit
.subckt pair a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr a b vss sky130_fd_pr__res_high_po_0p35 l=10 $ 3.5 um2
.ends pair

.subckt doubled a vss
xp a vss sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ m=2
.ends doubled

.subckt middle a b vss
xone a b vss pair
xtwo a vss doubled
.ends middle

.subckt top a b vss
xleft a b vss pair
xright b a vss pair
xmiddle a b vss middle
.ends top

.subckt pump up upb dn dnb pump_bn pump_bp out vdd vss

* sink side
xnm1 nm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one unit, the reference is one more
xnm2 nm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xnm1
xnm3 nm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xnm1
xnm4 nm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xnm1
xnc1 nx ncas nm vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of a cascode wide enough to keep 0.1 V at out = 0.55 V
xnc2 nx ncas nm vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xnc1
xnc3 nx ncas nm vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xnc1
xnc4 nx ncas nm vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xnc1
xnsw out dnd nx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop at 150 uA
xnsr rep dnb nx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the output switch

* source side
* The cascode gate is tied to vss because the pfet threshold alone puts the
* mirror drain about 0.6 V below vdd, which is all the headroom left at ss.
xpm1 pm pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, wide for drain headroom at the window top
xpm2 pm pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xpm1
xpm3 pm pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xpm1
xpm4 pm pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xpm1
xpc1 px vss pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of a cascode wide for the lowest source-gate drop
xpc2 px vss pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xpc1
xpc3 px vss pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xpc1
xpc4 px vss pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xpc1
xpsw out upb px vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small drop at 150 uA
xpsr rep upd px vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the output switch

* sink cascode bias
* Two wide diodes hold the mirror drain near 0.42 V, about one threshold
* less the cascode body effect, so the sink current follows the source side
* over current and temperature.
xpbn ncas pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one eighth of the pump current
xnb1 ncas ncas nb vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide for near-threshold bias
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as the upper diode

* replica buffer, nmos pair
xnt ntail pump_bn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ one eighth of the pump current
xni1 nload out ntail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for low offset and threshold
xni2 rep rep ntail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as its pair
xnl1 nload nload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xnl2 rep nload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its pair

* replica buffer, pmos pair
xpt ptail pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one eighth of the pump current
xpi1 pload out ptail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low offset and high ceiling
xpi2 rep rep ptail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as its pair
xpl1 pload pload vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy
xpl2 rep pload vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair

* replica hold capacitor
* The buffer sources or sinks only one eighth of the pump current, so this
* capacitor carries the off-side current through each pulse.
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate delay match
* Pass gates delay up and dn by about one inverter, so each steering pair
* sees edges aligned with upb or dnb and both switches move together.
xnup upd vdd up vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matches the upb inverter
xpup upd vss up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matches the upb inverter
xndn dnd vdd dn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matches the dnb inverter
xpdn dnd vss dn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matches the dnb inverter

.ends pump

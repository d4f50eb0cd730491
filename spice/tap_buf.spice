.subckt tap_buf in_p in_n tap phase loop vdd vss

* input inverter
* long and wide, its threshold offset over the slow starved edge sets much of the tap spacing mismatch
xpa mid in_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78
* long and wide, as xpa
xna mid in_p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* dummy on in_n
* same as the input inverter, so in_p and in_n see the same gate load
xpd dummy in_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78
* same as the input inverter
xnd dummy in_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* tap driver, guard, canceller and divider inputs
* about 20 fF of gates and route
xpt tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the pfet
xnt tap mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase driver, both interpolators
* The interpolator's tap mux moves 20 to 150 fF onto its input with the code, so the
* interpolators get a driver of their own and never load the tap or loop outputs.
xpp phase mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half the pfet
xnp phase mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loop driver, one pfd input
* ref and fb come from this output on tap0 and tap8, so both carry exactly one pfd input
xpl loop mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half the pfet
xnl loop mid vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.ends tap_buf

.subckt tap_buf in_p in_n tap phase loop vdd vss

* input inverter
* Its threshold offset over the slow starved edge sets most of the tap spacing mismatch, but
* four times this area slows the fastest band by 40 %, so it stays small until the stage is stronger.
xpa mid in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* a third of the pfet
xna mid in_p vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* dummy on in_n
* same as the input inverter, so in_p and in_n see the same gate load
xpd dummy in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* same as the input inverter
xnd dummy in_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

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

* loop driver, one pfd input, strong so the small load difference between the pfd inputs moves it little
* ref and fb come from this output on tap0 and tap8, so both carry exactly one pfd input
xpl loop mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the pfet
xnl loop mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends tap_buf

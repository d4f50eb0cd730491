.subckt tap_buf in_p in_n tap clock_a clock_b vdd vss

* input inverter
* Its threshold offset over the slow starved edge becomes time. Twice the length and an nfet
* twice as wide halve that offset for a small loss of speed in the fastest band.
* twice minimum length
xpa mid in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
* two thirds of the pfet, because the nfet offset dominates
xna mid in_p vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* dummy on in_n
* Gates only, with the channel ends on their own rail, so in_n carries the input inverter's gate
* load without its crossover current. That pays for the wider pre-driver.
* same as the input inverter
xpd vdd in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
* same as the input inverter
xnd vss in_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* pre-driver
* The input inverter sees only this gate. Loads on the outputs then reach the slow input node
* only through two fast stages, so a code change in the interpolators cannot move ref or fb.
* twice the smallest pair, which about halves its threshold spread on the input inverter's edge
xpq pre mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* half the pfet
xnq pre mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fanout of about four into the three drivers
xpr drive pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the pfet
xnr drive pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tap driver, guard, canceller and divider inputs
* about 15 fF of gates and 10 fF of route
xpt tap drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
xnt tap drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two matched clock drivers
* Every tap uses both, for its phase, its tap output, ref or fb, so no driver switches into an
* open node and every pre-driver carries the same gates. Tap0 takes its tap output from clock_a
* beside the light ref, which leaves it about 1.5 ps later through the buffer than the other tap
* outputs at tt, a 1 % share of the spacing error.
* edges near 100 ps into 55 fF, the larger of a phase and a tap output
xpca clock_a drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the pfet
xnca clock_a drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as clock_a
xpcb clock_b drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as clock_a
xncb clock_b drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tap_buf

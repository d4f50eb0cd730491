.subckt replica_bias vctl vbn vbp pump_bn pump_bp vdd vss

* degenerated v-to-i
* long channel, so the source resistor sets the transconductance; half width at half the current
xnvi ref vctl deg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration, twice the length for half the reference current, G at the stages unchanged
xrdeg deg vss vss sky130_fd_pr__res_high_po_0p35 l=8.54

* reference mirror
* long channel for matching with xpm
xpref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xpref, one to one
xpm vbn ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a sixth of a stage nfet starver, so a stage side runs at six times the reference current
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* floor current straight into the diode, so the line keeps running with vctl low; twice the length for the narrower diode
xrfloor vdd vbn vss sky130_fd_pr__res_high_po_0p35 l=42.66

* replica half-stage
* The stack is diode-connected at its midpoint, so vbp settles where the pfet starver passes exactly the nfet starver current.
* The half-stage is half of one stage side, which halves its current. Its transconductance alone
* drives the 20 pfet starver gates on vbp, and by estimate half a stage side keeps that pole near 100 MHz.
* half a stage pfet starver
xprs rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* half a stage pfet, held on
xprw vbp vss rps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half a stage nfet, held on
xnrw vbp vdd rns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half a stage nfet starver
xnrs rns vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pump reference, I_cp = m I_stage
* 0.047 of a stage pfet starver, repeated to set m
xpu1 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.047 of a stage pfet starver, repeated to set m
xpu2 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.047 of a stage pfet starver, repeated to set m
xpu3 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.047 of a stage pfet starver, repeated to set m
xpu4 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.047 of a stage pfet starver, repeated to set m
xpu5 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.047 of a stage pfet starver, repeated to set m
xpu6 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* pump_bn reference fixed by the pump mirror
xnbn pump_bn pump_bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xnbn, carries the same current out of pump_bp
xnbm pump_bp pump_bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pump_bp reference fixed by the pump mirror
xpbp pump_bp pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends replica_bias

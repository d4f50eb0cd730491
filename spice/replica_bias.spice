.subckt replica_bias vctl b1 b2 cancel_on_b vbn vbp pump_bn pump_bp vdd vss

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
* The models are binned by width, so the ratios come from repeating one unit, never from a wider device.
* The groups follow the delay gain of the bands and the canceller's charge gain, to hold the per-cycle gain in every band and state.
* always on, five units
xpu1 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu2 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu3 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu4 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu5 pump_bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver

* one unit in bands 0 to 3
xpu6 ps6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xsw6 ps6 b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* four units in bands 0 and 1
xpu7 ps4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu8 ps4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu9 ps4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu10 ps4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xsw4a ps4 b1 ps4x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw4b ps4x b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units with the canceller on
xpu11 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu12 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xsw1 ps1 cancel_on_b pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units with the canceller on in bands 0 to 3
xpu13 ps3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xpu14 ps3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xsw3a ps3 cancel_on_b ps3x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw3b ps3x b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* one unit with the canceller on in bands 0 and 1
xpu15 ps5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one unit, 0.047 of a stage pfet starver
xsw5a ps5 cancel_on_b ps5x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw5b ps5x b1 ps5y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw5c ps5y b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* pump references
* Each reference carries the cascode of the output it feeds, at the same gate bias, so the
* mirror drains sit where the pump's own mirror drains sit at every current.
* same as the pump sink mirror
xnbn nbr pump_bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as the pump sink cascode
xncr pump_bn ncas nbr vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as xnbn, carries the reference current out of pump_bp
xnbm nbm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as xncr
xncm pump_bp ncas nbm vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as the pump source mirror
xpbp pbr pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* same as the pump source cascode, gate on vss as there
xpcr pump_bp vss pbr vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascode bias, a copy of the pump's
* The references and this bias can hold each other off with pump_bp high, so a trickle
* current starts the cascode gates. It lifts them about 15 mV above the pump's own.
* long and narrow, 1 to 2 uA
xpst ncas vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one eighth of the pump current
xpbn ncas pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wide for near-threshold bias
xnb1 ncas ncas nb vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* same as the upper diode
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends replica_bias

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
* Each unit is a stack of two narrow devices that passes a quarter of a 0.7/0.3 pfet's current, since the
* references carry a quarter of the pump current. A single longer device tracked vbp worse over the window.
* The groups follow the delay gain of the bands and the canceller's charge gain, to hold the per-cycle gain in every band and state.
* always on, five units
xpu1a pu1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu1b pump_bn vbp pu1s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu2a pu2s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu2b pump_bn vbp pu2s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu3a pu3s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu3b pump_bn vbp pu3s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu4a pu4s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu4b pump_bn vbp pu4s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu5a pu5s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu5b pump_bn vbp pu5s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half

* one unit in bands 0 to 3
xpu6a pu6s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu6b ps6 vbp pu6s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw6 ps6 b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* four units in bands 0 and 1
xpu7a pu7s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu7b ps4 vbp pu7s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu8a pu8s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu8b ps4 vbp pu8s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu9a pu9s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu9b ps4 vbp pu9s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu10a pu10s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu10b ps4 vbp pu10s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw4a ps4 b1 ps4x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw4b ps4x b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units with the canceller on
xpu11a pu11s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu11b ps1 vbp pu11s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu12a pu12s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu12b ps1 vbp pu12s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw1 ps1 cancel_on_b pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units with the canceller on in bands 0 to 3
xpu13a pu13s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu13b ps3 vbp pu13s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu14a pu14s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu14b ps3 vbp pu14s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw3a ps3 cancel_on_b ps3x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw3b ps3x b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* one unit with the canceller on in bands 0 and 1
xpu15a pu15s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu15b ps5 vbp pu15s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw5a ps5 cancel_on_b ps5x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw5b ps5x b1 ps5y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw5c ps5y b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* pump references
* Each reference carries the cascode of the output it feeds, at the same gate bias, so the
* mirror drains sit where the pump's own mirror drains sit at every current. Each is one unit
* of the four that make each pump mirror, so the references draw half the pump current in all.
* one unit of the pump sink mirror
xnbn nbr pump_bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* one unit of the pump sink cascode
xncr pump_bn ncas nbr vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xnbn, carries the reference current out of pump_bp
xnbm nbm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* same as xncr
xncm pump_bp ncas nbm vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one unit of the pump source mirror
xpbp pbr pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one unit of the pump source cascode, gate on vss as there
xpcr pump_bp vss pbr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

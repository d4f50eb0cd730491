.subckt replica_bias vctl b0 b1 b2 cancel_on_b vbn vbp pump_bn pump_bp vdd vss

* degenerated v-to-i
* long channel, so the source resistor sets the transconductance
xnvi ref vctl deg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets G at the stages through the mirror gain of three and the half-width diode
xrdeg deg vss vss sky130_fd_pr__res_high_po_0p35 l=8.54

* floor current
* The floor is drawn through the reference mirror, so the mirror never runs on the v-to-i's
* few microamps at the window's low end, where its pole would be the slowest of the path.
* It comes from a copy of one diode unit, so it follows vdd and the nfet corner as the diode does.
* sets the floor, the line's speed with vctl low
xrkeep vdd keep vss sky130_fd_pr__res_high_po_0p35 l=39
* one diode unit
xnkd keep keep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one diode unit, copies the floor into the reference
xnks ref keep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference mirror, one to three
* long channel for matching, narrow to keep the mirror pole fast
xpref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xpref
xpm1 vbn ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xpref
xpm2 vbn ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xpref
xpm3 vbn ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn diode
* Three units of a sixth of a stage nfet starver, each at the reference current, so a stage
* side still runs at six times it. The diode's current sets the vbn pole.
* a sixth of a stage nfet starver
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as xnd1
xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as xnd1
xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica stage side
* The stack is diode-connected at its midpoint, so vbp settles where the pfet starver passes
* exactly the nfet starver current. Its transconductance alone drives the 22 pfet starver gates
* on vbp, so it is two half-stage units in parallel, a whole stage side.
* half a stage pfet starver
xprs1 rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* half a stage pfet, held on
xprw1 vbp vss rps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half a stage nfet, held on
xnrw1 vbp vdd rns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half a stage nfet starver
xnrs1 rns vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
* same as xprs1
xprs2 rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* same as xprw1
xprw2 vbp vss rps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as xnrw1
xnrw2 vbp vdd rns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xnrs1
xnrs2 rns vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pump reference units
* The models are binned by width, so the ratios come from repeating one unit, never from a wider device.
* Each unit is a stack of two narrow devices that passes a quarter of a 0.7/0.3 pfet's current. A single
* longer device tracked vbp worse over the window.
* The band groups follow the band's delay gain, 5, 6, 6, 7, 9, 10, 12 and 15 units from band 7 down to band 0.
* always on, five units
xpu1a pu1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu1b pump_in vbp pu1s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu2a pu2s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu2b pump_in vbp pu2s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu3a pu3s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu3b pump_in vbp pu3s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu4a pu4s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu4b pump_in vbp pu4s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu5a pu5s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu5b pump_in vbp pu5s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half

* one unit with b0 low
xpu6a pu6s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu6b pg0 vbp pu6s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw0 pg0 b0 pump_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* one unit with b1 low
xpu7a pu7s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu7b pg1 vbp pu7s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw1 pg1 b1 pump_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* four units in bands 0 to 3
xpu8a pu8s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu8b pg2 vbp pu8s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu9a pu9s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu9b pg2 vbp pu9s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu10a pu10s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu10b pg2 vbp pu10s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu11a pu11s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu11b pg2 vbp pu11s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw2 pg2 b2 pump_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units in bands 0 and 1
xpu12a pu12s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu12b pg21 vbp pu12s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu13a pu13s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu13b pg21 vbp pu13s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw21a pg21 b1 pg21x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw21b pg21x b2 pump_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units in band 0
xpu14a pu14s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu14b pg210 vbp pu14s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xpu15a pu15s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, upper half
xpu15b pg210 vbp pu15s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, lower half
xsw210a pg210 b0 pg210x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw210b pg210x b1 pg210y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw210c pg210y b2 pump_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* gain shaper
* The delay gain falls about threefold from mid-window to the window's top, so the pump
* current is raised there. A pair steers a tail of 1.5 times the base current into the
* reference as vctl passes a level at 0.555 of the supply, where the window sits too.
* unit of the units' diode, long for matching
xnsd1 pump_in pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
xnsd2 pump_in pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
xnsd3 pump_in pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
xnsd4 pump_in pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
* base copy, half the units' current
xnsb1 shape_sum pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
xnsb2 shape_sum pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
* tail, three quarters of the units' current
xnst1 shape_tail pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
xnst2 shape_tail pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
xnst3 shape_tail pump_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit
* pair in moderate inversion, so the steering spreads over about 0.3 V of vctl
xnsa shape_sum vctl shape_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xnsa
xnsr vdd shape_ref shape_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level divider, a few microamps
xrs1 vdd shape_ref vss sky130_fd_pr__res_high_po_0p35 l=20
* lower leg
xrs2 shape_ref vss vss sky130_fd_pr__res_high_po_0p35 l=25
* output mirror, twice the summed current into the pump references
xpsd shape_sum shape_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xpsd
xpso1 pump_bn shape_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xpsd
xpso2 pump_bn shape_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

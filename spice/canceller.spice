.subckt canceller in vctl tap2 tap3 tap4 tap7 cancel_en line_reset cancel_on_b vdd vss

* loop capacitor
* four plates of 149 um^2, about 1.2 pF, which puts the per-cycle gain near 0.1 at 800 MHz
* with the pump current that keeps the bypassed ripple above the switches' own injection
xcl1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* same as xcl1
xcl2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* same as xcl1
xcl3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* same as xcl1
xcl4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* canceller capacitors
* 6 um^2 units, small so that small transfer switches settle them within phi4
xc1 n13 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* same as xc1
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* same as xc1
xc3 n13 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* enable retiming
* C2MOS master and slave clocked by tap7 and tap3, which are in antiphase, so en changes only at the tap7 rising edge that ends phi4.
* minimum size, gate loads only
xpm1 m1 cancel_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum size
xpm2 master tap7 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum size
xnm2 master tap3 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
xnm1 m2 cancel_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
xps1 s1 master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum size
xps2 en tap3 s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum size
xns2 en tap7 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
xns1 s2 master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the bypass and pump switch gates and the phi4 logic
xpenb en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width for a centred threshold
xnenb en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pump reference switches, kept off en_b so the bypass gate edge is not slowed
xpon cancel_on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width
xnon cancel_on_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase 4, tap4 to tap7, held on while bypassed
* aoi21 pull-up, wide so that phi4 ends well before the pump pulse at ss and -40 C
xpp4e p4e en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xpp4e
xpp4a phi4_early tap3 p4e vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xpp4e
xpp4b phi4_early tap4 p4e vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series pull-down, twice the single width
xnp4a phi4_early tap3 p4x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xnp4a
xnp4b p4x tap4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* single pull-down for the bypass term
xnp4e phi4_early en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* complementary drive
* phi4 comes through a pass gate and one inverter and phi4b through two inverters, and a weak
* cross-coupled pair pulls the two crossings together.
* first inverter of the phi4b path
xpp4i phi4x phi4_early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet width
xnp4i phi4x phi4_early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate, sized so that phi4 and phi4b cross together at ss
xnp4d phi4d vdd phi4_early vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* pfet of the pass gate, twice the nfet
xpp4d phi4d vss phi4_early vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* ends phi4 before the pump pulse at ss and -40 C, drives the transfer nfets and the dummy pfet
xpp4k phi4 phi4d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the pfet width
xnp4k phi4 phi4d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the transfer pfets and the dummy nfet, same as xpp4k
xpp4j phi4b phi4x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the pfet width
xnp4j phi4b phi4x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak cross-coupled pair, phi4b to phi4
xpx4a phi4 phi4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, loses to the drivers
xnx4a phi4 phi4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak cross-coupled pair, phi4 to phi4b
xpx4b phi4b phi4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, loses to the drivers
xnx4b phi4b phi4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump switches, on while the canceller is on
* While bypassed they are open, and C1 to C3 follow vctl through the transfer switches.
* low threshold, static, so its injection does not matter
xnp13 in en n13 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low threshold, conducts at the top of the window
xpp13 in en_b n13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xnp13
xnp2 in en n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xpp13
xpp2 in en_b n2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transfer switches, phase 4
* The pump node and each capacitor node have their own switch, widths in proportion to their
* capacitance, so that all of them settle onto vctl together within phi4 and nothing is left
* for a later cycle.
* low threshold, so that the nfet conducts up to about 0.9 V at ss and -40 C
xntp in phi4 vctl vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* low threshold, the only half that conducts at the top of the window
xptp in phi4b vctl vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* C1 and C3 with their wiring, a little under the pump node
xnt13 n13 phi4 vctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xnt13
xpt13 n13 phi4b vctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half of xnt13
xnt2 n2 phi4 vctl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half of xpt13
xpt2 n2 phi4b vctl vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dummies on vctl
* Drain and source on vctl, clocked in antiphase, they take back the share of the switches'
* channel charge that lands on vctl, which is about half of it.
* Switch pfet wells stay on vdd. A well tied to vctl or a capacitor node couples the gate swing into that node.
* half of the transfer nfets
xndum vctl phi4b vctl vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half of the transfer pfets
xpdum vctl phi4 vctl vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bypass switch
* wide, the pump sees vctl through about 300 ohm
xnby in en_b vctl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the nfet
xpby in en vctl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line reset divider
* The divider is switched at both ends so that it draws nothing and leaves vctl free outside reset.
xplr lr_b line_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width
xnlr lr_b line_reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* wide header, its resistance is a small part of the upper leg
xphd rtop lr_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide footer, as xphd
xnft rbot line_reset vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* upper leg, 1.3 kohm thevenin with the switches settles 1.4 pF in 10 ns
xrtop rtop vctl vss sky130_fd_pr__res_high_po_0p35 l=0.9
* lower leg
xrbot vctl rbot vss sky130_fd_pr__res_high_po_0p35 l=2.45

.ends canceller

.subckt canceller in vctl tap2 tap3 tap4 tap7 cancel_en line_reset cancel_on_b vdd vss

* loop capacitor
* two plates of 149 um^2, about 0.6 pF, so vctl carries about 1.1 pF while bypassed at tt
xcl1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* second half of the loop capacitor
xcl2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* canceller capacitors
* 25 um^2, small so the transfer settles within phi4
xc1 n13 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* same as xc1
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* same as xc1
xc3 n13 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
* drives the bypass gate and two logic inputs
xpenb en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width for a centred threshold
xnenb en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pump reference switches, kept off en_b so the bypass gate edge is not slowed
xpon cancel_on_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width
xnon cancel_on_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase 1, tap7 rising to tap7 falling
* parallel pull-up of the gated tap7 nand
xpg7a g7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same as xpg7a
xpg7b g7 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* series pull-down, twice the single width
xng7a g7 tap7 g7x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same as xng7a
xng7b g7x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Phase 1 also waits for phi4 to fall, so the pump node never meets vctl whatever the skew between tap3 and tap7.
* Phase 1 ends at the fall of tap7, not at tap2, because at ss the UP and DN pulses end 130 to 230 ps after tap2.
* two series pull-ups, wide enough for a sharp start
xpp1a p1a g7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as xpp1a
xpp1c phi1 phi4 p1a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* parallel pull-down
xnp1a phi1 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* same as xnp1a
xnp1c phi1 phi4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* drives the pfet of the pump switch
xpp1i phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width
xnp1i phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase 2, tap2 to tap3
* long channel delays the start of phase 2
xpt2 t2b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
* long channel, as xpt2
xnt2 t2b tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
* series pull-up
xpp2a p2a g7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xpp2a
xpp2b phi2 t2b p2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pull-down
xnp2a phi2 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* same as xnp2a
xnp2b phi2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* small switch, small gate load
xpp2i phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half the pfet width
xnp2i phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* join, tap7 falling to tap7 rising, held on while bypassed
* Since tap3 is the complement of tap7, the gated tap7 nand already marks phases 3 and 4.
* weak pull-down holds the join off until phase 2 has ended
xpjb join_b g7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channel, slow on purpose
xnjb join_b g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the join nfet
xpji join join_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width
xnji join join_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase 4, tap4 to tap7, held on while bypassed
* aoi21 pull-up, wide so that phi4 ends before the pump pulse starts at ss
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
* The transfer switch gates must cross together, or the switch and its dummies leave a charge doublet on vctl.
* phi4 comes through a pass gate and one inverter and phi4b through two inverters, and a weak cross-coupled pair pulls the two crossings together.
* first inverter of the phi4b path
xpp4i phi4x phi4_early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet width
xnp4i phi4x phi4_early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate with the delay of xpp4i and xnp4i
xnp4d phi4d vdd phi4_early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet of the pass gate, twice the nfet
xpp4d phi4d vss phi4_early vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Both drivers are small. Slow gate edges spread the charge that the switch and its dummies exchange with vctl, which lowers the doublet left by their unequal thresholds.
* drives the transfer nfet, the dummy pfet and the phase 1 interlock
xpp4k phi4 phi4d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* half the pfet width
xnp4k phi4 phi4d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives the transfer pfet and the dummy nfet, same as xpp4k
xpp4j phi4b phi4x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* half the pfet width
xnp4j phi4b phi4x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak cross-coupled pair, phi4b to phi4
xpx4a phi4 phi4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, loses to the drivers
xnx4a phi4 phi4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak cross-coupled pair, phi4 to phi4b
xpx4b phi4b phi4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, loses to the drivers
xnx4b phi4b phi4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump switch, phase 1
* passes 100 uA pulses with under 0.1 V drop over the window
xns13 in phi1 n13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three times the nfet, since the pfet carries the pulse near the top of the window
xps13 in phi1b n13 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sample switch, phase 2
* joins C2 to the pump node for the last part of phase 1
xnsam in phi2 n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the nfet
xpsam in phi2b n2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* join switch, phases 3 and 4
* C2 settles onto C1 and C3 within phases 3 and 4
xnj n2 join n13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times the nfet, since the pfet carries the join near the top of the window
xpj n2 join_b n13 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* transfer switch, phase 4
* kept narrow, the nfet adds injection and little conductance near the top of the window
xnt13 n13 phi4 vctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three times the nfet, settles C1 to C3 onto vctl within phase 4 over the window with a smaller hump at each phi4 edge
xpt13 n13 phi4b vctl vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dummies on vctl
* Half-width devices with drain and source on vctl, clocked in antiphase, take back the channel charge that the transfer switch leaves on vctl.
* Switch pfet wells stay on vdd. A well tied to vctl or n13 couples the gate swing into that node through the gate-to-well capacitance.
xndum vctl phi4b vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half of xpt13
xpdum vctl phi4 vctl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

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

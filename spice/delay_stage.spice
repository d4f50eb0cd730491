.subckt delay_stage in_p in_n vbn vbp b0 b1 b2 out_p out_n vdd vss

* out_n side
* twice minimum length so the starving current tracks vbp with low flicker noise
xpsn spn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* wide enough to drop little of the headroom left by the starver
xpin out_n in_p spn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* a third of the pfet width, the starvers set the current
xnin out_n in_p snn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice minimum length, mirror of the replica at vbn
xnsn snn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* out_p side
* same as the out_n side
xpsp spp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* same as the out_n side
xpip out_p in_n spp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same as the out_n side
xnip out_p in_n snp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the out_n side
xnsp snp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupling
* The latch runs from the starved rails of the side it drives, so its strength follows vctl and never overrides the main inverters.
* Minimum size, although its mismatch sets the largest share of the tap spacing error. Twice the
* length slowed the fastest band at ss until the 800 MHz lock point sat at the top of the window.
* minimum size
xpcn out_n out_p spn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, a fraction of the main nfet
xncn out_n out_p snn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, as xpcn
xpcp out_p out_n spp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, a fraction of the main nfet
xncp out_p out_n snp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band loads on out_n
* switch width scaled with its capacitor so every bit has the same time constant
xs0n out_n b0 c0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit, sized so a band step is about 1.2, below the window's delay ratio at ss
xc0n c0n vss sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56
* twice the b0 switch
xs1n out_n b1 c1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units
xc1n c1n vss sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
* four times the b0 switch
xs2n out_n b2 c2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units
xc2n c2n vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28

* band loads on out_p
* as on out_n
xs0p out_p b0 c0p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit
xc0p c0p vss sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56
* as on out_n
xs1p out_p b1 c1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units
xc1p c1p vss sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
* as on out_n
xs2p out_p b2 c2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units
xc2p c2p vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28

.ends delay_stage

model fit, window comparator thresholds on a slow vctl ramp up and down
* run by benches/model/fit.sh and benches/line/line.sh in a run folder holding header.spice and cells.spice

.include header.spice
.include cells.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2

* the thresholds follow the supply, so the ramp does too; slow across each pair of thresholds
.param slow=0.05e6 fast=1e6
.param v0={0.45*vdd/1.8} lowa={0.53*vdd/1.8} lowb={0.645*vdd/1.8} higha={1.065*vdd/1.8} highb={1.17*vdd/1.8} v1={1.25*vdd/1.8}
.param t1={(lowa-v0)/fast} t2={t1+(lowb-lowa)/slow} t3={t2+(higha-lowb)/fast}
.param t4={t3+(highb-higha)/slow} t5={t4+(v1-highb)/fast} t6={t5+50n}
.param t7={t6+(v1-highb)/fast} t8={t7+(highb-higha)/slow} t9={t8+(higha-lowb)/fast}
.param t10={t9+(lowb-lowa)/slow} t11={t10+(lowa-v0)/fast}
vvctl vctl 0 pwl(0 {v0} {t1} {lowa} {t2} {lowb} {t3} {higha} {t4} {highb} {t5} {v1} {t6} {v1}
+ {t7} {highb} {t8} {higha} {t9} {lowb} {t10} {lowa} {t11} {v0})

xw vctl vctl_low vctl_high margin_low margin_high vdd 0 window

* synchronizer inputs and wire
xloadn1 sync1 vctl_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp1 sync1 vctl_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn2 sync2 vctl_high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp2 sync2 vctl_high vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn3 sync3 margin_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp3 sync3 margin_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn4 sync4 margin_high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp4 sync4 margin_high vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire1 vctl_low 0 5f
cwire2 vctl_high 0 5f
cwire3 margin_low 0 5f
cwire4 margin_high 0 5f

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 10.6u 0 2n
wrdata window vctl vctl_low margin_low margin_high vctl_high
quit
.endc
.end

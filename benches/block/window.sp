window testbench: thresholds, hysteresis, kickback and chatter on slow vctl ramps with pump ripple
* run from the repository root: ngspice -b benches/block/window.sp
* other corners: sed 's/corner\/tt/corner\/ss/' benches/block/window.sp > build/run/window_ss.sp, then run that copy from the root

.include build/corner/tt.spice
.include spice/window.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through 2 ohm
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vground vss 0 0

* vctl is the loop capacitance fed by currents, so kickback shows at the node's real impedance
.param cnode=1.33p
.param slow=0.05e6 fast=1e6 ripple=0
* the sweep follows the supply, because the references are taps of a string across it
.param v0={0.45*vdd/1.8} lowa={0.53*vdd/1.8} lowb={0.645*vdd/1.8} higha={1.065*vdd/1.8} highb={1.17*vdd/1.8} v1={1.25*vdd/1.8}
.param t1={(lowa-v0)/fast} t2={t1+(lowb-lowa)/slow} t3={t2+(higha-lowb)/fast}
.param t4={t3+(highb-higha)/slow} t5={t4+(v1-highb)/fast} t6={t5+50n}
.param t7={t6+(v1-highb)/fast} t8={t7+(highb-higha)/slow} t9={t8+(higha-lowb)/fast}
.param t10={t9+(lowb-lowa)/slow} t11={t10+(lowa-v0)/fast}
.param ifast={cnode*fast} islow={cnode*slow} ts=1n
cloop vctl 0 {cnode-ccouple}
iramp 0 vctl pwl(0 {ifast} {t1} {ifast} {t1+ts} {islow} {t2} {islow} {t2+ts} {ifast}
+ {t3} {ifast} {t3+ts} {islow} {t4} {islow} {t4+ts} {ifast} {t5} {ifast} {t5+ts} 0
+ {t6} 0 {t6+ts} {-ifast} {t7} {-ifast} {t7+ts} {-islow} {t8} {-islow} {t8+ts} {-ifast}
+ {t9} {-ifast} {t9+ts} {-islow} {t10} {-islow} {t10+ts} {-ifast} {t11} {-ifast} {t11+ts} 0)

* pump-like ripple, a 3 mV sawtooth each 800 MHz cycle coupled onto the node
.param ccouple=0.1p
vsaw saw 0 pulse(0 {ripple*3m*cnode/ccouple} 0.2n 100p 1.13n 0 1.25n)
ccoupled saw vctl {ccouple}

* ac probe, open during transients
vforce force 0 dc 0.85 ac 1
rforce force vctl 1e12

xw vctl vctl_low vctl_high margin_low margin_high vdd vss window

* synchronizer inputs
xload1 vctl_low vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1
xload2 vctl_high vss vss vdd vdd q2 sky130_fd_sc_hd__buf_1
xload3 margin_low vss vss vdd vdd q3 sky130_fd_sc_hd__buf_1
xload4 margin_high vss vss vdd vdd q4 sky130_fd_sc_hd__buf_1
cwire1 vctl_low 0 5f
cwire2 vctl_high 0 5f
cwire3 margin_low 0 5f
cwire4 margin_high 0 5f

.ic v(vctl)={0.45*vdd/1.8}
.option method=trap

.control
set num_threads=1

* slow ramp without ripple: thresholds, hysteresis and kickback
alterparam ripple=0
alterparam slow=0.05e6
reset
tran 2n 10.8u 0 2n
let half = v(vdd)[0]/2
foreach tap ref_low ref_mlow ref_mhigh ref_high
  meas tran $tap find v(xw.$tap) at=1u
end
meas tran supply_static find i(vsupply) at=1u
let power_static_uw = -supply_static*v(vdd_source)[0]*1e6
meas tran t_low_release when v(vctl_low)=$&half fall=1
meas tran t_mlow_release when v(margin_low)=$&half fall=1
meas tran t_mhigh_assert when v(margin_high)=$&half rise=1
meas tran t_high_assert when v(vctl_high)=$&half rise=1
meas tran t_high_release when v(vctl_high)=$&half fall=1
meas tran t_mhigh_release when v(margin_high)=$&half fall=1
meas tran t_mlow_assert when v(margin_low)=$&half rise=1
meas tran t_low_assert when v(vctl_low)=$&half rise=1
foreach edge low_release mlow_release mhigh_assert high_assert high_release mhigh_release mlow_assert low_assert
  let t_edge = t_$edge
  meas tran $edge find v(vctl) at=$&t_edge
  let ta = t_edge + 30n
  let tb = t_edge + 10n
  let tc = t_edge - 30n
  let td = t_edge - 50n
  meas tran va find v(vctl) at=$&ta
  meas tran vb find v(vctl) at=$&tb
  meas tran vc find v(vctl) at=$&tc
  meas tran vd find v(vctl) at=$&td
  let kick = abs((vb - vc) - (va - vb) - (vc - vd))*1e3
  echo "kickback_mv_$edge = $&kick"
end
let vctl_low_assert = low_assert
let vctl_low_hysteresis_mv = (low_release-low_assert)*1e3
let margin_low_assert = mlow_assert
let margin_low_hysteresis_mv = (mlow_release-mlow_assert)*1e3
let margin_high_assert = mhigh_assert
let margin_high_hysteresis_mv = (mhigh_assert-mhigh_release)*1e3
let vctl_high_assert = high_assert
let vctl_high_hysteresis_mv = (high_assert-high_release)*1e3
meas tran supply_avg avg i(vsupply) from=0 to=10.8u
let power_avg_uw = -supply_avg*v(vdd_source)[0]*1e6
* the same levels referred to a 1.8 V supply
let supply_ratio = 1.8/v(vdd_source)[0]
let vctl_low_at_1v8 = vctl_low_assert*supply_ratio
let margin_low_at_1v8 = margin_low_assert*supply_ratio
let margin_high_at_1v8 = margin_high_assert*supply_ratio
let vctl_high_at_1v8 = vctl_high_assert*supply_ratio
print vctl_low_at_1v8 margin_low_at_1v8 margin_high_at_1v8 vctl_high_at_1v8
print vctl_low_assert vctl_low_hysteresis_mv margin_low_assert margin_low_hysteresis_mv
print margin_high_assert margin_high_hysteresis_mv vctl_high_assert vctl_high_hysteresis_mv
print power_static_uw power_avg_uw
destroy

* chatter: edges of each flag over one sweep up and down, two expected
foreach rate 0.05e6 1e6
  alterparam ripple=1
  alterparam slow=$rate
  reset
  let tstop = 2*1.05*(0.58/1e6 + 0.22/$rate) + 200e-9
  tran 10p $&tstop 0 100p
  let half = v(vdd)[0]/2
  foreach flag vctl_low margin_low margin_high vctl_high
    let level = v($flag) gt half
    let points = length(level)
    let before = level[0,points-2]
    let after = level[1,points-1]
    let edges = mean(abs(after - before))*(points-1)
    if $rate < 0.5e6
      echo "edges_slow_$flag = $&edges"
    else
      echo "edges_fast_$flag = $&edges"
    end
  end

  * ripple on the final hold, where the ramp current is zero
  let t_hold = tstop - 40n
  let t_end = tstop - 10n
  meas tran ripple_pp pp v(vctl) from=$&t_hold to=$&t_end
  let ripple_mv = ripple_pp*1e3
  echo "ripple_pp_mv = $&ripple_mv"
  destroy
end
* input capacitance at three control voltages
alter rforce = 1
alter cloop = 1e-18
alter ccoupled = 1e-18
foreach vin 0.55 0.85 1.15
  alter vforce dc = $vin
  ac lin 1 1e6 1e6
  let cin = imag(i(vforce))/(2*pi*1e6)
  let cin_ff = abs(cin)*1e15
  let label = $vin*100
  echo "input_capacitance_ff_$&label = $&cin_ff"
  destroy
end
.endc
.end

model fit, pump currents and zero-skew charge with the pump biased from the vctl that holds its output
* run by benches/model/model.sh in a run folder holding header.spice and cells.spice

.include header.spice
.include cells.spice
.param period=1.25n edge=80p arm_time=0.5n
.option method=trap klu

vsup supply 0 {vdd}
rsup supply vdd 2

vvctl vctl 0 0.85
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vcancel_on_b cancel_on_b 0 {vdd}
* the sweep and the switched runs take the five fixed units, the band and canceller points scale them
xbias vctl b0 b1 b2 cancel_on_b vbn vbp pump_bn pump_bp vdd 0 replica_bias

* static pumps, up on and dn on, outputs held at vctl
xup vdd 0 0 vdd pump_bn pump_bp out_up vdd 0 pump
xdn 0 vdd vdd 0 pump_bn pump_bp out_dn vdd 0 pump
vmeas_up out_up vctl 0
vmeas_dn vctl out_dn 0

* switched pump on the pfd, ref and fb aligned
vref ref_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb 50
varm arm 0 pwl(0 0 {arm_time} 0 {arm_time+100p} {vdd})
xpfd ref fb arm up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump_bn pump_bp out vdd 0 pump
vhold out vctl 0
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vvctl 0.3 1.45 0.01
let i_up = i(vmeas_up)
let i_dn = i(vmeas_dn)
wrdata pump_dc i_up i_dn
destroy all

* both currents in every band and canceller state at mid-window
alter vvctl dc = 0.85
op
let supply_level = v(supply)
set level = "$&supply_level"
let base = (i(vmeas_up) + i(vmeas_dn)) * 0.5e6
echo pump_dc_base_ua = $&base
foreach band 0 1 2 3 4 5 6 7
  let b0_level = ($band - 2 * floor($band / 2)) * $level
  let b1_level = (floor($band / 2) - 2 * floor($band / 4)) * $level
  let b2_level = floor($band / 4) * $level
  alter vb0 dc = $&b0_level
  alter vb1 dc = $&b1_level
  alter vb2 dc = $&b2_level
  alter vcancel_on_b dc = $level
  op
  let current = (i(vmeas_up) + i(vmeas_dn)) * 0.5e6
  echo pump_dc_bypass_ua_$band = $&current
  alter vcancel_on_b dc = 0
  op
  let current = (i(vmeas_up) + i(vmeas_dn)) * 0.5e6
  echo pump_dc_on_ua_$band = $&current
end
alter vb0 dc = $level
alter vb1 dc = $level
alter vb2 dc = $level
alter vcancel_on_b dc = $level
destroy all

compose vlist values 0.35 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.4
let points = length(vlist)
echo zero_skew_points = $&points
let point = 0
let vc = 0
let index = 0
while point < points
  let vc = vlist[point]
  alter vvctl dc = $&vc
  tran 10p 21n 0 10p
  let charge_current = i(vhold)
  let vctl = v(vctl)
  let index = 100 + point
  wrdata zero_$&index charge_current up dn vctl
  destroy all
  let point = point + 1
end
quit
.endc
.end

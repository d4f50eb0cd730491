model fit, pump currents and zero-skew charge with the pump biased from the vctl that holds its output
* run by benches/model/model.sh in a run folder holding header.spice and cells.spice

.include header.spice
.include cells.spice
.param period=1.25n edge=80p arm_time=0.5n
.option method=trap klu

vsup supply 0 {vdd}
rsup supply vdd 2

vvctl vctl 0 0.85
xbias vctl vbn vbp pump_bn pump_bp vdd 0 replica_bias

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

compose vlist values 0.35 0.55 0.7 0.85 1.0 1.15 1.4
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

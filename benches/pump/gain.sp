pump packet through the canceller, one-cycle charge gain
* run by benches/pump/pump.sh inside a run folder that holds header.spice, cells.spice
* and gain_stimulus.spice

.include header.spice
.include cells.spice
.include gain_stimulus.spice
.param vctl_start=0.85 enable=0 kick=0
.option method=trap klu

vsup supply 0 {vdd}
rsup supply vdd 2

* ref and the taps as the line gives them at lock, fb with one late edge in cycle 8
vref ref_source 0 pulse(0 {vdd} {period} 80p 80p {period/2-80p} {period})
rref ref_source ref 50
vfb_early fb_early 0 pulse(0 {vdd} {period} 80p 80p {period/2-80p} {period})
vfb_kick fb_kick 0 pulse(0 {vdd} {period+kick} 80p 80p {period/2-80p} {period})
bfb fb_source 0 v = (time > 7.6*period && time < 8.6*period) ? v(fb_kick) : v(fb_early)
rfb fb_source fb 50
vtap2 tap2_source 0 pulse(0 {vdd} {period+2*period/8} 80p 80p {period/2-80p} {period})
rtap2 tap2_source tap2 50
vtap3 tap3_source 0 pulse(0 {vdd} {period+3*period/8} 80p 80p {period/2-80p} {period})
rtap3 tap3_source tap3 50
vtap4 tap4_source 0 pulse(0 {vdd} {period+4*period/8} 80p 80p {period/2-80p} {period})
rtap4 tap4_source tap4 50
vtap7 tap7_source 0 pulse(0 {vdd} {7*period/8} 80p 80p {period/2-80p} {period})
rtap7 tap7_source tap7 50
ctap2 tap2 0 40f
ctap3 tap3 0 40f
ctap4 tap4 0 40f
ctap7 tap7 0 40f

varm arm 0 pwl(0 0 {period/2} 0 {period/2+100p} {vdd})
vcancel_en cancel_en 0 {enable*vdd}
vline_reset line_reset 0 0

* pump bias from vctl through the line's replica, whose stage gates are estimated
* The pump reference stays at its five fixed units in both canceller states, so the steps
* compare the canceller states alone.
xbias vctl vdd vdd vdd vdd vbn vbp pump_bn pump_bp vdd 0 replica_bias
cvbn vbn 0 600f
cvbp vbp 0 1.2p

xpfd ref fb arm up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump_bn pump_bp pump_out vdd 0 pump
xcanceller pump_out vctl tap2 tap3 tap4 tap7 cancel_en line_reset cancel_on_b vdd 0 canceller
xwindow vctl vctl_low vctl_high margin_low margin_high vdd 0 window

cw_vctl vctl 0 5f
cw_pump_out pump_out 0 3f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_pump_bn pump_bn 0 5f
cw_pump_bp pump_bp 0 5f

.ic v(vctl)={vctl_start} v(pump_out)={vctl_start} v(xcanceller.n13)={vctl_start} v(xcanceller.n2)={vctl_start}
+ v(xcanceller.en)={enable*vdd} v(xcanceller.master)={(1-enable)*vdd}

.control
set num_threads=1
save v(vctl)
let period = 1.25e-9
* vctl is read a quarter period into the cycle after the kick, because phi4 of
* the kicked cycle ends past the next ref edge at ss. Both runs are open loop
* and alike after the kick, so the bypassed difference holds until then.
let sample_before = 8*period - 50e-12
let sample_after = 9*period + period/4

* vctl step of one 20 ps kick over the step without it, both canceller states, both window ends
let starts = vector(2)
let starts[0] = $&low_start
let starts[1] = $&high_start
let steps = vector(4)
let levels = vector(2)
let j = 0
while j < 2
  let start = starts[j]
  alterparam vctl_start = $&start
  let state = 0
  while state < 2
    alterparam enable = $&state
    let change = vector(2)
    let kick = 0
    while kick < 2
      let delay = kick*20e-12
      alterparam kick = $&delay
      reset
      tran 5p $&stop 0 5p
      let before = 1e30
      let after = 1e30
      meas tran before find v(vctl) at=$&sample_before
      meas tran after find v(vctl) at=$&sample_after
      if before > 1e29 | after > 1e29
        echo gain deck: vctl sample missing
        quit 1
      end
      let change[kick] = after - before
      if kick = 0 & state = 0
        let levels[j] = before
      end
      let kick = kick + 1
    end
    let steps[2*j + state] = change[1] - change[0]
    let state = state + 1
  end
  let j = j + 1
end

let gain_vctl_low = levels[0]
let gain_vctl_high = levels[1]
let bypass_step_low_mv = 1e3*steps[0]
let bypass_step_high_mv = 1e3*steps[2]
let charge_gain_low = steps[1]/steps[0]
let charge_gain_high = steps[3]/steps[2]
let charge_gain = charge_gain_low
if charge_gain_high < charge_gain_low
  let charge_gain = charge_gain_high
end
echo gain_vctl_low = $&gain_vctl_low
echo gain_vctl_high = $&gain_vctl_high
echo bypass_step_low_mv = $&bypass_step_low_mv
echo bypass_step_high_mv = $&bypass_step_high_mv
echo charge_gain_low = $&charge_gain_low
echo charge_gain_high = $&charge_gain_high
echo charge_gain = $&charge_gain
quit
.endc
.end

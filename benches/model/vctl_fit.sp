model fit, charge on vctl through the canceller, vctl capacitance, pedestal and line reset
* run by benches/model/model.sh in a run folder holding header.spice, cells.spice and vctl_stimulus.spice

.include header.spice
.include cells.spice
.include vctl_stimulus.spice
* line_reset rises only in the reset run, so elsewhere its rise is put at 1 s
.param vctl_start=0.85 enable=0 kick=0 direct=0 armed=1 reset_time=1 full=0
.option method=trap klu

vsup supply 0 {vdd}
rsup supply vdd 2

* ref and the taps as the line gives them at lock, fb with one late edge in the kick cycle
vref ref_source 0 pulse(0 {vdd} {period} 80p 80p {period/2-80p} {period})
rref ref_source ref 50
vfb_early fb_early 0 pulse(0 {vdd} {period} 80p 80p {period/2-80p} {period})
vfb_kick fb_kick 0 pulse(0 {vdd} {period+kick} 80p 80p {period/2-80p} {period})
bfb fb_source 0 v = (time > (kick_cycle-0.4)*period && time < (kick_cycle+0.6)*period) ? v(fb_kick) : v(fb_early)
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

varm arm 0 pwl(0 0 {period/2} 0 {period/2+100p} {armed*vdd})
vcancel_en cancel_en 0 {enable*vdd}
vline_reset line_reset 0 pwl(0 0 {reset_time} 0 {reset_time+100p} {vdd})

* known charge straight onto vctl in phase 2 of the kick cycle, while C_L is isolated from the pump node
.param direct_start={(kick_cycle+0.3)*period}
idirect 0 vctl pwl(0 0 {direct_start} 0 {direct_start+20p} {direct*direct_current}
+ {direct_start+direct_width} {direct*direct_current} {direct_start+direct_width+20p} 0)

* pump bias from vctl through the line's replica, whose stage gates are estimated
* The pump reference holds its units in both canceller states, so the steps compare the
* canceller states alone: five units (band 7) or fifteen (band 0), since the canceller may
* hand a larger packet over more slowly.
vunits units 0 {(1-full)*vdd}
xbias vctl units units units units vbn vbp pump_bn pump_bp vdd 0 replica_bias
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
set wr_singlescale
set wr_vecnames
save v(vctl) v(line_reset)

* runs at each window end with five units: base, 20 ps kick and direct charge in both states, idle
* pump with the canceller on; with fifteen units the base and kick runs alone
* file vctl_UJSR: units U (1 five, 2 fifteen), window end J (0 low, 1 high), state S (0 bypassed,
* 1 on), run R (1 base, 2 kick, 3 direct, 4 idle)
* The base and kick runs go on through the transfers that follow the kick, the others stop after the first.
let starts = vector(2)
let starts[0] = $&low_start
let starts[1] = $&high_start
let run = 0
let code = 0
let delay = 0
let charge = 0
let pump = 0
let state = 0
let start = 0
let until = 0
let units = 0
let last = 0
let j = 0
while units < 2
 alterparam full = $&units
 let last = 4 - 2*units
 let j = 0
 while j < 2
  let start = starts[j]
  alterparam vctl_start = $&start
  alterparam reset_time = 1
  let state = 0
  while state < 2
    alterparam enable = $&state
    let run = 1
    while run le last
      let code = 1000*(units + 1) + 100*j + 10*state + run
      let delay = 20e-12*(run eq 2)
      let charge = 1*(run eq 3)
      let pump = 1 - (run eq 4)
      alterparam kick = $&delay
      alterparam direct = $&charge
      alterparam armed = $&pump
      let until = (run le 2)*stop + (run gt 2)*stop_first
      reset
      tran 5p $&until 0 5p
      wrdata vctl_$&code vctl
      destroy all
      let run = run + 1 + (run eq 3)*(state eq 0)
    end
    let state = state + 1
  end
  let j = j + 1
 end
 let units = units + 1
end
alterparam full = 0

* line reset from 0.45 V, canceller bypassed and pump idle
alterparam vctl_start = 0.45
alterparam enable = 0
alterparam kick = 0
alterparam direct = 0
alterparam armed = 0
alterparam reset_time = 2n
reset
tran 20p 30n 0 20p
wrdata line_reset vctl line_reset
quit
.endc
.end

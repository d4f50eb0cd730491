pfd and pump transient
* run from the repository root: ngspice -b benches/block/pfd.sp
* other corners: replace tt.spice by ss.spice or ff.spice in the first include
* offset_fc and offset_ps give the net charge at zero skew for that corner

.include build/corner/tt.spice
.include spice/pfd.spice
.include spice/pump.spice

.param tper=1.25n tedge=80p
.param skew_start=-100p skew=0 tswitch=6.95n
.param tarm=0.5n tdisarm=40n
.param icp=100u cloop=1p

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 2
vss vss 0 0

* stand-in for replica_bias
vmeas_ref vdd ref_supply 0
iref_n ref_supply pump_bn {icp}
xrn pump_bn pump_bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
iref_p pump_bp 0 {icp}
xrp pump_bp pump_bp ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* clocks through 50 ohm
* fb starts at skew_start and moves to skew at tswitch, in a gap where both
* trains are low, so the pairing is set as it would be in a settling loop.
vref ref_s 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
rref ref_s ref 50
vfb_start fb_a 0 pulse(0 {vdd} {1n+skew_start} {tedge} {tedge} {tper/2-tedge} {tper})
vfb_final fb_b 0 pulse(0 {vdd} {1n+skew} {tedge} {tedge} {tper/2-tedge} {tper})
bfb fb_s 0 v = time < tswitch ? v(fb_a) : v(fb_b)
rfb fb_s fb 50
varm arm_s 0 pwl(0 0 {tarm} 0 {tarm+100p} {vdd} {tdisarm} {vdd} {tdisarm+100p} 0)
rarm arm_s arm 50

xpfd ref fb arm up upb dn dnb vdd vss pfd
xpump up upb dn dnb pump_bn pump_bp out vdd vss pump

* loop capacitor held near 0.85 V
cloop out 0 {cloop}
rhold out hold_m 1k
vmeas hold_m hold 0
vhold hold 0 0.85

.control
set num_threads=1
option method=trap
let tper = 1.25e-9
let t1 = 1e-9 + 10.5*tper
let t2 = t1 + 4*tper

* net charge per cycle against phase error
compose skews values (-200e-12) (-150e-12) (-100e-12) (-50e-12) (-25e-12) 0 25e-12 50e-12 100e-12 150e-12 200e-12
let charge = skews*0
let k = 0
while k < length(skews)
  let s = skews[k]
  alterparam skew = $&s
  reset
  tran 2p 19.2n
  let qint = 1e30
  let vstart = 1e30
  let vend = 1e30
  meas tran qint integ i(vmeas) from=$&t1 to=$&t2
  meas tran vstart find v(out) at=$&t1
  meas tran vend find v(out) at=$&t2
  if qint > 1e29 | vstart > 1e29 | vend > 1e29
    echo charge measure failed at skew $&s
  else
    let charge[k] = (qint + 1e-12*(vend - vstart))/4
  end
  if s = 0
    let up_rise = 1e30
    let dn_rise = -1e30
    let up_fall = -1e30
    let dn_fall = 1e30
    let supply_current = 1e30
    let reference_current = 1e30
    let supply_voltage = 1e30
    meas tran up_rise when v(up)=0.9 rise=10
    meas tran dn_rise when v(dn)=0.9 rise=10
    meas tran up_fall when v(up)=0.9 fall=10
    meas tran dn_fall when v(dn)=0.9 fall=10
    meas tran supply_current avg i(vsup) from=$&t1 to=$&t2
    meas tran reference_current avg i(vmeas_ref) from=$&t1 to=$&t2
    meas tran supply_voltage avg v(vdd_s) from=$&t1 to=$&t2
    let reset_width_ps = 1e12*(min(vecmin(up_fall), vecmin(dn_fall)) - max(vecmax(up_rise), vecmax(dn_rise)))
    let power_uw = -1e6*(supply_current + reference_current)*supply_voltage
    print reset_width_ps power_uw
  end
  let k = k + 1
end
let charge_fc = charge*1e15
let skew_ps = skews*1e12
print skew_ps charge_fc
let gain_ua = 1e6*(charge[10] - charge[0])/400e-12
let slope_ua = 1e6*(charge[7] - charge[3])/100e-12

* zero-skew charge as a phase offset, from the slope within 50 ps of zero
let offset_fc = charge_fc[5]
let offset_ps = 1e3*offset_fc/slope_ua
print gain_ua slope_ua offset_fc offset_ps

* start gate, line delay below and above one period
* arm falls just after a dn edge to show that the pulse in flight ends cleanly
alterparam tswitch = 100n
foreach delay 1.0e-9 2.0e-9
  alterparam skew_start = $delay
  alterparam skew = $delay
  alterparam tdisarm = 9.6n
  reset
  tran 2p 13n
  meas tran first_dn_width trig v(dn) val=0.9 rise=1 targ v(dn) val=0.9 fall=1
  meas tran first_up_width trig v(up) val=0.9 rise=1 targ v(up) val=0.9 fall=1
  meas tran first_up_delay trig v(dn) val=0.9 rise=1 targ v(up) val=0.9 rise=1
  meas tran fourth_dn_width trig v(dn) val=0.9 rise=4 targ v(dn) val=0.9 fall=4
  meas tran last_dn_width trig v(dn) val=0.9 rise=5 targ v(dn) val=0.9 fall=5
  meas tran up_after_disarm max v(up) from=10.6n to=13n
  meas tran dn_after_disarm max v(dn) from=10.6n to=13n
end
.endc

.end

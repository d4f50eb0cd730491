canceller testbench: reset, charge gain, ripple bypassed and on, enable step, phase 4 timing
* run from the repository root: ngspice -b benches/block/canceller.sp
* other corners: sed 's/corner\/tt/corner\/ss/' benches/block/canceller.sp > /tmp/run/canceller/ss.sp, then run that copy from the root

.include build/corner/tt.spice
.include spice/canceller.spice

.param period=1.25n
.param edge=80p
.param high={period/2-edge}
.param pump_start=100p
.param pump_width=200p
.param pump_current=100u
.param dn_lag=10p
.param pull_current=58u

* supply through 2 ohm
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vground vss 0 0

* taps at 45 degree steps through 50 ohm
vtap2 tap2_source 0 pulse(0 {vdd} {2*period/8} {edge} {edge} {high} {period})
rtap2 tap2_source tap2 50
vtap3 tap3_source 0 pulse(0 {vdd} {3*period/8} {edge} {edge} {high} {period})
rtap3 tap3_source tap3 50
vtap4 tap4_source 0 pulse(0 {vdd} {4*period/8} {edge} {edge} {high} {period})
rtap4 tap4_source tap4 50
vtap7 tap7_source 0 pulse(0 {vdd} {7*period/8} {edge} {edge} {high} {period})
rtap7 tap7_source tap7 50

* logic inputs with 100 ps edges
* reset for cycles 0 to 9, enable over cycles 23 to 42 and from cycle 69
vreset line_reset 0 pwl(0 {vdd} {10*period} {vdd} {10*period+100p} 0)
venable cancel_en 0 pwl(0 0 {23.3*period} 0 {23.3*period+100p} {vdd} {42.6*period} {vdd} {42.6*period+100p} 0
+ {69.45*period} 0 {69.45*period+100p} {vdd})

* pump stand-in
* UP and DN of equal charge, DN 10 ps late, from cycle 10 on
iup 0 in pulse(0 {pump_current} {10*period+pump_start} 20p 20p {pump_width-20p} {period})
idn in 0 pulse(0 {pump_current} {10*period+pump_start+dn_lag} 20p 20p {pump_width-20p} {period})
* single 20 fC UP packets in cycles 20, 36, 66 and 82
ipacket 0 in pwl(0 0
+ {20*period+pump_start} 0 {20*period+pump_start+20p} {pump_current} {20*period+pump_start+pump_width} {pump_current} {20*period+pump_start+pump_width+20p} 0
+ {36*period+pump_start} 0 {36*period+pump_start+20p} {pump_current} {36*period+pump_start+pump_width} {pump_current} {36*period+pump_start+pump_width+20p} 0
+ {66*period+pump_start} 0 {66*period+pump_start+20p} {pump_current} {66*period+pump_start+pump_width} {pump_current} {66*period+pump_start+pump_width+20p} 0
+ {82*period+pump_start} 0 {82*period+pump_start+20p} {pump_current} {82*period+pump_start+pump_width} {pump_current} {82*period+pump_start+pump_width+20p} 0)
* pulls vctl from the top of the window to about 0.6 V over cycles 44 to 54
ipull vctl 0 pwl(0 0 {44*period} 0 {44*period+100p} {pull_current} {54*period} {pull_current} {54*period+100p} 0)

xc in vctl tap2 tap3 tap4 tap7 cancel_en line_reset cancel_on_b vdd vss canceller

.ic v(vctl)=0.3 v(xc.en)=0
.option method=trap reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
set num_threads=1
tran 1p 110n 0 2p
let period=1.25e-9
let supply=v(vdd)[0]

* reset level and settling to 5 mV
meas tran reset_level find v(vctl) at=12.4e-9
let band_high=reset_level+5e-3
let band_low=reset_level-5e-3
meas tran reset_enter when v(vctl)=$&band_low rise=1
if reset_enter > 0
  print reset_level reset_enter
else
  echo reset settling not found
end

* vctl sampled 80 ps into the next cycle, after phase 4 and before the pump pulse
let phase=1.064

* largest per-cycle peak-to-peak over a span of cycles
let first_cycles=vector(4)
let first_cycles[0]=14
let first_cycles[1]=29
let first_cycles[2]=59
let first_cycles[3]=75
let ripple=vector(4)
let k=0
while k < 4
  let worst=0
  let n=first_cycles[k]
  while n < first_cycles[k]+6
    let t1=n*period
    let t2=(n+1)*period
    meas tran pp pp v(vctl) from=$&t1 to=$&t2
    if pp > worst
      let worst=pp
    end
    let n=n+1
  end
  let ripple[k]=worst
  let k=k+1
end
let ripple_off_high_mv=ripple[0]*1e3
let ripple_on_high_mv=ripple[1]*1e3
let ripple_off_low_mv=ripple[2]*1e3
let ripple_on_low_mv=ripple[3]*1e3
let ripple_ratio_high=ripple[1]/ripple[0]
let ripple_ratio_low=ripple[3]/ripple[2]

* packet steps one cycle and five cycles after the packet, both against the bypassed one-cycle step
let packet_cycles=vector(4)
let packet_cycles[0]=20
let packet_cycles[1]=36
let packet_cycles[2]=66
let packet_cycles[3]=82
let step_one=vector(4)
let step_five=vector(4)
let level=vector(4)
let k=0
while k < 4
  let ta=(packet_cycles[k]-1+phase)*period
  let tb=(packet_cycles[k]+phase)*period
  let tc=(packet_cycles[k]+4+phase)*period
  meas tran va find v(vctl) at=$&ta
  meas tran vb find v(vctl) at=$&tb
  meas tran vc find v(vctl) at=$&tc
  let level[k]=va
  let step_one[k]=vb-va
  let step_five[k]=vc-va
  let k=k+1
end
let vctl_high_level=level[1]
let vctl_low_level=level[3]
let bypass_step_high_mv=step_one[0]*1e3
let bypass_step_low_mv=step_one[2]*1e3
let charge_gain_high=step_one[1]/step_one[0]
let charge_gain_low=step_one[3]/step_one[2]
let charge_gain_five_high=step_five[1]/step_one[0]
let charge_gain_five_low=step_five[3]/step_one[2]

* enable step, same phase four cycles apart across the enable edge
let ta=(22+phase)*period
let tb=(26+phase)*period
meas tran ea find v(vctl) at=$&ta
meas tran eb find v(vctl) at=$&tb
let enable_step_high_mv=(eb-ea)*1e3
let ta=(68+phase)*period
let tb=(72+phase)*period
meas tran ea find v(vctl) at=$&ta
meas tran eb find v(vctl) at=$&tb
let enable_step_low_mv=(eb-ea)*1e3

* phase 4 edges in cycle 30, 50 % of the supply and the point where phi4 and phi4b cross
let half=supply/2
let t0=30.2*period
let t1=30.7*period
meas tran p4n_on when v(xc.phi4)=$&half rise=1 td=$&t0
meas tran p4p_on when v(xc.phi4b)=$&half fall=1 td=$&t0
meas tran p4n_off when v(xc.phi4)=$&half fall=1 td=$&t1
meas tran p4p_off when v(xc.phi4b)=$&half rise=1 td=$&t1
meas tran cross_on when v(xc.phi4)=v(xc.phi4b) cross=1 td=$&t0
meas tran cross_off when v(xc.phi4)=v(xc.phi4b) cross=1 td=$&t1
meas tran cross_on_v find v(xc.phi4) at=$&cross_on
meas tran cross_off_v find v(xc.phi4) at=$&cross_off
let phi4_start_ps=(cross_on-30*period)*1e12
let phi4_end_ps=(max(p4n_off,p4p_off)-31*period)*1e12
let skew_on_ps=(p4n_on-p4p_on)*1e12
let skew_off_ps=(p4n_off-p4p_off)*1e12

* gaps to the stand-in pump pulses on either side of phase 4
let pulse_start=100e-12
let pulse_end=320e-12
let gap_pulse_phi4_ps=(min(p4n_on,p4p_on)-30*period-pulse_end)*1e12
let gap_phi4_pulse_ps=(31*period+pulse_start-max(p4n_off,p4p_off))*1e12

* pump switch enable after cancel_en, and the end of the held phase 4 it releases,
* both against the nearest period start
let t2=23.3*period
meas tran en_on when v(xc.en)=$&half rise=1 td=$&t2
meas tran held_p4n_off when v(xc.phi4)=$&half fall=1 td=$&t2
meas tran held_p4p_off when v(xc.phi4b)=$&half rise=1 td=$&t2
let held_off=max(held_p4n_off,held_p4p_off)
let enable_ps=(en_on-floor(en_on/period+0.5)*period)*1e12
let held_phi4_end_ps=(held_off-floor(held_off/period+0.5)*period)*1e12

print ripple_off_high_mv ripple_on_high_mv ripple_ratio_high
print ripple_off_low_mv ripple_on_low_mv ripple_ratio_low
print vctl_high_level vctl_low_level bypass_step_high_mv bypass_step_low_mv
print charge_gain_high charge_gain_low charge_gain_five_high charge_gain_five_low
print enable_step_high_mv enable_step_low_mv
print phi4_start_ps phi4_end_ps skew_on_ps skew_off_ps cross_on_v cross_off_v
print gap_pulse_phi4_ps gap_phi4_pulse_ps enable_ps held_phi4_end_ps
wrdata /tmp/run/canceller/wave v(vctl) v(in) v(xc.n13) v(xc.n2) v(xc.phi4) v(xc.phi4b) v(xc.en)
.endc
.end

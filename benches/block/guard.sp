guard testbench: coarse thermometer against line delay, sampling aperture, early and late windows, power
* run from the repository root: ngspice -b benches/block/guard.sp
* other corners: sed 's/corner\/tt/corner\/ss/' benches/block/guard.sp > build/run/guard_ss.sp, then run that copy from the root

.include build/corner/tt.spice
.include spice/guard.spice

.param start=0.5n
.param edge=80p

* supply through 2 ohm
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vground vss 0 0

* taps at k*D/8 after ref, each through 50 ohm, set in the control section
vtap0 src0 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap1 src1 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap2 src2 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap3 src3 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap5 src5 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap6 src6 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap7 src7 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
vtap8 src8 0 pulse(0 {vdd} {start} {edge} {edge} 545p 1.25n)
rtap0 src0 ref 50
rtap1 src1 tap1 50
rtap2 src2 tap2 50
rtap3 src3 tap3 50
rtap5 src5 tap5 50
rtap6 src6 tap6 50
rtap7 src7 tap7 50
rtap8 src8 tap8 50

xguard ref tap1 tap2 tap3 tap5 tap6 tap7 tap8 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 early late vdd vss guard

* synchronizer inputs (the D inverter of sky130_fd_sc_hd__dfrtp_1) and wire
xloadn5 sync5 coarse5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp5 sync5 coarse5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn4 sync4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp4 sync4 coarse4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn3 sync3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp3 sync3 coarse3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn2 sync2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp2 sync2 coarse2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn1 sync1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp1 sync1 coarse1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn0 sync0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp0 sync0 coarse0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadne synce early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadpe synce early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadnl syncl late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadpl syncl late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire5 coarse5 0 10f
cwire4 coarse4 0 10f
cwire3 coarse3 0 10f
cwire2 coarse2 0 10f
cwire1 coarse1 0 10f
cwire0 coarse0 0 10f
cwiree early 0 10f
cwirel late 0 10f

.option method=trap
.control
set num_threads=1
set wrong = 0
let levels = @vtap0[pulse]
let vh = levels[1]
set vh = "$&vh"

* coarse thermometer, read at the end of the sixth high phase
* short: 000000 000001 000011, good: 000111, long: 000110 001100 001000, anything else is taken as harmonic
foreach mhz 800 400
  foreach d 0.6 0.75 0.85 1.0 1.1 1.2 1.3 1.5 1.65 2.0
    let per = 1e-6/$mhz
    let ratio = $d
    let offset = 0
    let skew = 0
    let hi = per/2 - 80e-12
    let td = 0.5e-9
    alter @vtap0[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 1*ratio*per/8
    alter @vtap1[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 2*ratio*per/8
    alter @vtap2[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 3*ratio*per/8 + 1e-12*offset
    alter @vtap3[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 5*ratio*per/8
    alter @vtap5[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 6*ratio*per/8
    alter @vtap6[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 7*ratio*per/8
    alter @vtap7[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + ratio*per + 1e-12*skew
    alter @vtap8[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let tstop = 0.5e-9 + 6*per
    let tstep = per/250
    tran $&tstep $&tstop 0 $&tstep
    let per = 1e-6/$mhz
    let vhalf = 0.5*$vh
    let t_read = 0.5e-9 + 5.45*per
    let t_from = 0.5e-9 + 5.2*per
    let code = 0
    let unstable = 0
    let weight = 32
    foreach bit coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
      meas tran level find v($bit) at=$&t_read
      meas tran top max v($bit) from=$&t_from to=$&t_read
      meas tran bottom min v($bit) from=$&t_from to=$&t_read
      let code = code + weight*(level gt vhalf)
      let unstable = unstable + ((top gt vhalf) & (bottom lt vhalf))
      let weight = weight/2
    end
    let is_short = (code eq 0) | (code eq 1) | (code eq 3)
    let is_good = code eq 7
    let is_long = (code eq 6) | (code eq 12) | (code eq 8)
    let is_harmonic = 1 - is_short - is_good - is_long
    let expected_ok = is_short*($d lt 0.8) + is_good*(($d gt 0.8) & ($d le 1.14)) + is_long*(($d gt 1.14) & ($d lt 1.7)) + is_harmonic*($d ge 1.7)
    let wrong = $wrong + (1 - expected_ok) + unstable
    set wrong = "$&wrong"
    let label = 100*$d
    if $mhz = 800
      echo "coarse_800mhz_d$&label = $&code"
    else
      echo "coarse_400mhz_d$&label = $&code"
    end
  end
end

* sampling aperture of the coarse flops at 800 MHz, D = T, bisection on coarse3 with tap3 moved alone
* rise: tap3 rises the probed time after ref, fall: it falls then
foreach polarity 0 1
  set lower = -150
  set upper = 150
  repeat 9
    let middle = ($lower + $upper)/2
    set middle = "$&middle"
    let per = 1.25e-9
    let ratio = 1
    let offset = $middle - 468.75 + $polarity*625
    let skew = 0
    let hi = per/2 - 80e-12
    let td = 0.5e-9
    alter @vtap0[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 1*ratio*per/8
    alter @vtap1[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 2*ratio*per/8
    alter @vtap2[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 3*ratio*per/8 + 1e-12*offset
    alter @vtap3[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 5*ratio*per/8
    alter @vtap5[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 6*ratio*per/8
    alter @vtap6[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 7*ratio*per/8
    alter @vtap7[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + ratio*per + 1e-12*skew
    alter @vtap8[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    tran 5p 3.6n 0 5p
    meas tran level find v(coarse3) at=3.5e-9
    let captured = level gt 0.5*$vh
    let low_side = ($polarity eq 0)*captured + ($polarity eq 1)*(1 - captured)
    if low_side > 0.5
      set lower = $middle
    else
      set upper = $middle
    end
  end
  let aperture = ($lower + $upper)/2
  if $polarity = 0
    set aperture_rise = "$&aperture"
  else
    set aperture_fall = "$&aperture"
  end
end
echo "aperture_rise_ps = $aperture_rise"
echo "aperture_fall_ps = $aperture_fall"

* margin at 800 MHz against the nearest tap edges of the delays read above
* a falling tap 15.6 ps before ref (1.3 T) must read low, one 31.2 ps after ref (0.6 T) must read high
* a rising tap 31.2 ps before ref (1.3 T) must read high, one 39.1 ps after ref (1.65 T) must read low
let margins = vector(4)
let margins[0] = $aperture_fall + 15.6
let margins[1] = 31.2 - $aperture_fall
let margins[2] = $aperture_rise + 31.2
let margins[3] = 39.1 - $aperture_rise
let aperture_margin = vecmin(margins)
echo "aperture_margin_800_ps = $&aperture_margin"

* early and late windows: fb skew against ref at D = T, bisection on each flag
foreach late_flag 0 1
  set lower = -300
  set upper = 0
  if $late_flag = 1
    set lower = 0
    set upper = 300
  end
  repeat 9
    let middle = ($lower + $upper)/2
    set middle = "$&middle"
    let per = 1.25e-9
    let ratio = 1
    let offset = 0
    let skew = $middle
    let hi = per/2 - 80e-12
    let td = 0.5e-9
    alter @vtap0[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 1*ratio*per/8
    alter @vtap1[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 2*ratio*per/8
    alter @vtap2[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 3*ratio*per/8 + 1e-12*offset
    alter @vtap3[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 5*ratio*per/8
    alter @vtap5[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 6*ratio*per/8
    alter @vtap6[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + 7*ratio*per/8
    alter @vtap7[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    let td = 0.5e-9 + ratio*per + 1e-12*skew
    alter @vtap8[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    tran 5p 4.15n 0 5p
    meas tran level_early find v(early) at=4.1e-9
    meas tran level_late find v(late) at=4.1e-9
    let flagged = (level_early gt 0.5*$vh)*($late_flag eq 0) + (level_late gt 0.5*$vh)*($late_flag eq 1)
    let low_side = flagged*($late_flag eq 0) + (1 - flagged)*($late_flag eq 1)
    if low_side > 0.5
      set lower = $middle
    else
      set upper = $middle
    end
  end
  let window_edge = ($lower + $upper)/2
  if $late_flag = 0
    let window_edge = -window_edge
    echo "delta_early_ps = $&window_edge"
  else
    echo "delta_late_ps = $&window_edge"
  end
end

* power at D = T
foreach mhz 800 400
  let per = 1e-6/$mhz
  let ratio = 1
  let offset = 0
  let skew = 0
  let hi = per/2 - 80e-12
  let td = 0.5e-9
  alter @vtap0[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + 1*ratio*per/8
  alter @vtap1[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + 2*ratio*per/8
  alter @vtap2[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + 3*ratio*per/8 + 1e-12*offset
  alter @vtap3[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + 5*ratio*per/8
  alter @vtap5[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + 6*ratio*per/8
  alter @vtap6[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + 7*ratio*per/8
  alter @vtap7[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
  let td = 0.5e-9 + ratio*per + 1e-12*skew
  alter @vtap8[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
let tstop = 0.5e-9 + 7*per
  let tstep = per/250
  tran $&tstep $&tstop 0 $&tstep
  let per = 1e-6/$mhz
  let t_from = 0.5e-9 + 2*per
  let t_to = 0.5e-9 + 6*per
  meas tran supply_current avg i(vsupply) from=$&t_from to=$&t_to
  let power = -supply_current*v(vdd_source)[0]*1e3
  echo "power_mw_$mhz = $&power"
end

echo "wrong_readings = $wrong"
.endc
.end

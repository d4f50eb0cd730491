model fit, early and late windows of the guard
* run by benches/model/model.sh in a run folder holding header.spice and cells.spice

.include header.spice
.include cells.spice

.param start=0.5n
.param edge=80p

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2

* taps at k*T/8 after ref, fb moved by the skew under test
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

xguard ref tap1 tap2 tap3 tap5 tap6 tap7 tap8 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 early late vdd 0 guard

* synchronizer inputs (the D inverter of sky130_fd_sc_hd__dfrtp_1) and wire
xloadne synce early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadpe synce early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadnl syncl late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadpl syncl late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwiree early 0 10f
cwirel late 0 10f
cwire5 coarse5 0 10f
cwire4 coarse4 0 10f
cwire3 coarse3 0 10f
cwire2 coarse2 0 10f
cwire1 coarse1 0 10f
cwire0 coarse0 0 10f

.option method=trap
.control
set num_threads=1
let levels = @vtap0[pulse]
let vh = levels[1]
set vh = "$&vh"
let per = 1.25e-9
let hi = per/2 - 80e-12
let td = 0.5e-9
alter @vtap0[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
foreach k 1 2 3 5 6 7
  let td = 0.5e-9 + $k*per/8
  alter @vtap$k[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
end

* bisection on the fb skew at D = T, early on the lead side and late on the lag side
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
    let td = 0.5e-9 + per + 1e-12*$middle
    alter @vtap8[pulse] = [ 0 $vh $&td 80e-12 80e-12 $&hi $&per ]
    tran 5p 4.15n 0 5p
    let level_early = 1e30
    let level_late = 1e30
    meas tran level_early find v(early) at=4.1e-9
    meas tran level_late find v(late) at=4.1e-9
    if level_early > 1e29 | level_late > 1e29
      echo guard deck: flag level missing
      quit 1
    end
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
    echo guard_early_ps = $&window_edge
  else
    echo guard_late_ps = $&window_edge
  end
end
quit
.endc
.end

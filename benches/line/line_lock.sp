line bench, vctl search for a delay of one period at 800 MHz, then the taps at that point
* run by benches/line/line.sh in a run folder holding header.spice, cells.spice, start.spice
* and a link to spice/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.param cm=0.75 swing=0.2 period=1.25n
.include benches/line/line_dut.spice
.include nodeset.spice
.include start.spice
.option method=trap klu
.csparam vddc={vdd}
.csparam periodc={period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* bench input first, then the corners of the input range (common mode, swing on each side)
compose cmlist values 0.75 0.6 0.6 0.9 0.9
compose swinglist values 0.2 0.2 0.4 0.2 0.4
let half = vddc/2
let band = start_band
let vc = start_vctl
let condition = first_condition
let iteration = 0
let moves = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let level = 0
let tk = 0
let tprev = 0
let t0 = 0
let k = 0
let err = 0
let vlo = 0
let vhi = 0
let elo = 0
let ehi = 0
let lastside = 0
let index = 0
let value = 0

while condition < conditions
  let value = cmlist[condition]
  alterparam cm = $&value
  let value = swinglist[condition]
  alterparam swing = $&value
  reset
  let vlo = 0.45
  let vhi = 1.25
  let elo = 1
  let ehi = -1
  let lastside = 0
  let iteration = 0
  while iteration < 10
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4)
    let level = bit0*vddc
    alter vb0 dc = $&level
    let level = bit1*vddc
    alter vb1 dc = $&level
    let level = bit2*vddc
    alter vb2 dc = $&level
    alter vvctl dc = $&vc
    tran 10p 30n 0 10p

    * The receiver's common-mode loop takes about 20 ns to settle after the clock starts,
    * so the twentieth ref edge is tracked, and the measurement is told the same.
    meas tran tk when v(ref)=$&half rise=20
    let t0 = tk
    let k = 1
    while k < 8
      let tprev = tk
      meas tran tk when v(tap$&k)=$&half rise=1 td=$&tprev
      let k = k + 1
    end
    let tprev = tk
    meas tran tk when v(fb)=$&half rise=1 td=$&tprev
    let err = (tk - t0 - periodc)/periodc
    echo "search input $&condition band $&band vctl $&vc error $&err"

    let d0 = v(xline.d0p)
    let d8 = v(xline.d8p)
    let vctl = v(vctl)
    let supply = v(vline)
    let current = -i(vsline)
    let index = 100 + 10*condition + iteration
    wrdata lock_$&index ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ tap_out0 tap_out1 tap_out2 tap_out3 tap_out4 tap_out5 tap_out6 tap_out7 d0 d8 vctl supply current

    * a band whose mid-window delay is more than a band step from T is left first
    if iteration = 0 & moves < 4 & abs(vc - 0.85) < 0.01
      if err < -0.2 & band < 7
        let band = band + 1
        let moves = moves + 1
        continue
      end
      if err > 0.25 & band > 0
        let band = band - 1
        let moves = moves + 1
        continue
      end
    end

    * regula falsi with the Illinois step, delay falls as vctl rises
    * The first step takes the delay gain of the start point for both ends of the bracket.
    if lastside = 0
      let elo = err + (vc - vlo)*start_gain/periodc
      let ehi = err - (vhi - vc)*start_gain/periodc
    end
    if err > 0
      let vlo = vc
      let elo = err
      if lastside = 1
        let ehi = ehi/2
      end
      let lastside = 1
    else
      let vhi = vc
      let ehi = err
      if lastside = -1
        let elo = elo/2
      end
      let lastside = -1
    end
    if abs(err) < 2e-4 & iteration > 0
      break
    end
    if vc > 1.2499 & err > 0
      break
    end
    if vc < 0.4501 & err < 0
      break
    end
    let vc = vlo + (vhi - vlo)*elo/(elo - ehi)
    if vc > 1.25
      let vc = 1.25
    end
    if vc < 0.45
      let vc = 0.45
    end
    * a start already on target still takes a second point 5 mV away, for the delay gain
    if iteration = 0 & abs(err) < 2e-4
      let vc = vc + 0.005
    end
    let iteration = iteration + 1
  end
  let condition = condition + 1
end
echo "lock_search_band = $&band"
quit
.endc
.end

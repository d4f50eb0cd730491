model fit, line delay from tap0 to tap8 against band and vctl
* run by benches/model/model.sh in a run folder holding header.spice, cells.spice, bands.spice and links to spice/ and benches/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.param cm=0.75 swing=0.2 period=10n
.include benches/line/line_dut.spice
.include nodeset.spice
.option method=trap klu
.csparam vddc={vdd}
* first_band, last_band and dfast_start: the bands of this run and a guess at the first one's fastest delay;
* short_grid: 1 for the band choice's grid, 2 for the scan's one point, 0 for the model's grid
.include bands.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The short grid spans the window's levels at every corner and serves a band choice alone, and
* the scan's one point finds the bands that bracket a period near mid-window.
if short_grid = 2
  compose vlist values 0.85
else
  if short_grid = 1
    compose vlist values 0.5 0.7 0.85 1.0 1.25
  else
    compose vlist values 0.35 0.55 0.7 0.85 1.0 1.15 1.4
  end
end
let points = length(vlist)
echo line_points = $&points
let half = vddc/2
let dfast = dfast_start
let band = first_band
let level = 0
let point = 0
let vc = 0
let dguess = 0
let stop = 0
let tk = 0
let tprev = 0
let k = 0
let d = 0
let index = 0

* 100 MHz input, so every point times one edge through a settled line
while band < last_band
  let level = vddc*(band - 2*floor(band/2))
  alter vb0 dc = $&level
  let level = vddc*(floor(band/2) - 2*floor(band/4))
  alter vb1 dc = $&level
  let level = vddc*floor(band/4)
  alter vb2 dc = $&level
  let dguess = 1.6*dfast
  let point = points - 1
  while point >= 0
    * ngspice holds a one-point list as a scalar, which takes no index
    if points > 1
      let vc = vlist[point]
    else
      let vc = vlist
    end
    alter vvctl dc = $&vc
    let stop = 1e-9 + 1.2*dguess
    tran 20p $&stop 0 20p

    * follow the edge tap by tap to size the next run
    meas tran tk when v(ref)=$&half rise=1
    let k = 1
    while k < 8
      let tprev = tk
      meas tran tk when v(tap$&k)=$&half rise=1 td=$&tprev
      let k = k + 1
    end
    let tprev = tk
    meas tran tk when v(fb)=$&half rise=1 td=$&tprev
    meas tran tprev when v(ref)=$&half rise=1
    let d = tk - tprev
    if point = points - 1
      let dfast = d
    end
    let dguess = 1.25*d

    let vctl = v(vctl)
    let index = 100 + 10*band + point
    wrdata line_$&index ref fb vctl
    let point = point - 1
  end
  let band = band + 1
end
quit
.endc
.end

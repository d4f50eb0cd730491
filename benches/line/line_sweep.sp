line bench, delay of the line against band and vctl
* run by benches/line/line.sh in a run folder holding header.spice, cells.spice, bands.spice, points.spice
* and a link to spice/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.param cm=0.75 swing=0.2 period=10n
.include benches/line/line_dut.spice
.include nodeset.spice
.option method=trap klu
.csparam vddc={vdd}
* first_band, last_band and dfast_start: the bands of this run and a guess at the first one's fastest delay
.include bands.spice
* point_0 to point_8: vctl of each run, ascending, the window's own levels among them
.include points.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose vlist values $&point_0 $&point_1 $&point_2 $&point_3 $&point_4 $&point_5 $&point_6 $&point_7 $&point_8
let top = length(vlist) - 1
let half = vddc/2
let dfast = dfast_start
let band = first_band
let bit0 = 0
let bit1 = 0
let bit2 = 0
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

* The clock runs at 100 MHz here, because a starved stage slower than half an 800 MHz
* period swallows pulses. Each point times the first rising edge through a settled line.
while band < last_band
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  let level = bit0*vddc
  alter vb0 dc = $&level
  let level = bit1*vddc
  alter vb1 dc = $&level
  let level = bit2*vddc
  alter vb2 dc = $&level
  let dguess = 1.6*dfast
  let point = top
  while point >= 0
    let vc = vlist[point]
    alter vvctl dc = $&vc
    let stop = 1e-9 + 1.6*dguess
    tran 10p $&stop 0 10p

    * track the edge tap by tap, only to size the next run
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
    if point = top
      let dfast = d
    end
    let dguess = 1.4*d

    let d0 = v(xline.d0p) - v(xline.d0n)
    let d8 = v(xline.d8p) - v(xline.d8n)
    let vctl = v(vctl)
    let index = 100 + 10*band + point
    wrdata sweep_$&index ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vctl
    let point = point - 1
  end
  let band = band + 1
end
quit
.endc
.end

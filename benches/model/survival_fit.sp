model fit, shortest input period that the line passes against band and vctl
* run by benches/model/model.sh in a run folder holding header.spice, cells.spice, bands.spice and links to spice/ and benches/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.param cm=0.75 swing=0.2 period=10n
.include benches/line/line_dut.spice
.include nodeset.spice
.option method=trap klu
.csparam vddc={vdd}
.csparam low={cm-swing/2} high={cm+swing/2}
* first_band and last_band: the bands of this run
.include bands.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* levels of the line fit's grid, so the model has the line's delay there without interpolation
compose vlist values 0.55 1.15
let levels = length(vlist)
echo survival_points = $&levels

* The input period falls by 6 % a cycle from 3.0 to 1.0 ns, so one run finds the period at
* which the line first loses a pulse. The stop leaves the slowest band's edges time to land.
* An edge after a long rest crosses the line slower, so the first rising edge, out of the
* operating point, is about 0.5 ns late in band 7 at ss and its pulse shrinks. The first pulse
* is therefore held high for 2.5 ns, and the cycles after it are plain.
let first = 3.0e-9
let first_high = 2.5e-9
let ratio = 0.94
let cycles = 20
let edge = 80e-12
let points = 8*cycles + 4
let wave_p = vector(points)
let wave_n = vector(points)
let t = 1e-9
let tp = first
let high_time = first_high
let k = 0
let i = 2
let wave_p[0] = 0
let wave_p[1] = low
let wave_n[0] = 0
let wave_n[1] = high
while k < cycles
  let wave_p[i] = t
  let wave_p[i+1] = low
  let wave_p[i+2] = t + edge
  let wave_p[i+3] = high
  let wave_p[i+4] = t + high_time
  let wave_p[i+5] = high
  let wave_p[i+6] = t + high_time + edge
  let wave_p[i+7] = low
  let wave_n[i] = t
  let wave_n[i+1] = high
  let wave_n[i+2] = t + edge
  let wave_n[i+3] = low
  let wave_n[i+4] = t + high_time
  let wave_n[i+5] = low
  let wave_n[i+6] = t + high_time + edge
  let wave_n[i+7] = high
  let t = t + high_time + tp/2
  if k > 0
    let tp = tp*ratio
  end
  let high_time = tp/2
  let k = k + 1
  let i = i + 8
end
let wave_p[i] = t + 5e-9
let wave_p[i+1] = low
let wave_n[i] = t + 5e-9
let wave_n[i+1] = high
let stop = t + 5e-9
alter @vckp[pwl] = wave_p
alter @vckn[pwl] = wave_n

let band = first_band
let level = 0
let point = 0
let vc = 0
let index = 0
while band < last_band
  let level = vddc*(band - 2*floor(band/2))
  alter vb0 dc = $&level
  let level = vddc*(floor(band/2) - 2*floor(band/4))
  alter vb1 dc = $&level
  let level = vddc*floor(band/4)
  alter vb2 dc = $&level
  let point = 0
  while point < levels
    let vc = vlist[point]
    alter vvctl dc = $&vc
    tran 40p $&stop 0 40p
    let vctl = v(vctl)
    let index = 100 + 10*band + point
    wrdata survival_$&index ref fb logic_clk vctl
    let point = point + 1
  end
  let band = band + 1
end
quit
.endc
.end

model fit, line delay trailing a vctl step through the stage bias
* run by benches/model/model.sh in a run folder holding header.spice and cells.spice and links to spice/ and benches/

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.param cm=0.75 swing=0.2 period=1.25n
.include benches/line/line_dut.spice
.include nodeset.spice
.option method=trap klu
.csparam vddc={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band 1, since the lag is the bias path's, which no band switch touches
alter vb0 dc = $&vddc

* A 50 mV step at three levels of the window at 800 MHz, beside a run held at the lower level.
* At ss the line passes no edge to fb until about 19 ns at the lowest level, and the bias still
* drifts from the start of switching when the step comes, so the held run's delays, edge by
* edge, take that drift out of the step's.
compose levels values 0.6 0.8 1.0
compose starts values 24n 12n 10n
let points = length(levels)
echo lag_points = $&points
let point = 0
let low = 0
let high = 0
let at = 0
let ramp = 0
let stop = 0
let index = 0
while point < points
  let low = levels[point]
  let high = low + 0.05
  let at = starts[point]
  let ramp = at + 20p
  let stop = at + 12n
  let index = 100 + point
  alter @vvctl[pwl] = [ 0 $&low $&at $&low $&ramp $&high ]
  tran 10p $&stop 0 10p
  wrdata lag_$&index ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vctl
  destroy all
  alter @vvctl[pwl] = [ 0 $&low $&stop $&low ]
  tran 10p $&stop 0 10p
  wrdata lag_held_$&index ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vctl
  destroy all
  let point = point + 1
end
quit
.endc
.end

cobalt-strobe interpolators on the line, lock search
* run by benches/interp/interp.sh inside a run folder that holds header.spice, cells.spice,
* stimulus.spice and links to the project's spice/ and benches/

.include benches/interp/dut.spice

.control
set num_threads=1
* Each tran makes a new current plot, so the search keeps its numbers in the const plot.
save v(ref) v(fb) v(wck) v(dqs) v(vdd_interp) i(vinterp)
let half = supply/2
let target = period

* secant search on vctl from the line fit's lock point in its band, a higher vctl is a faster line
let band = start_band
let vctl = start_vctl
let vctl_old = start_vctl
let delay_old = 0
let best_vctl = start_vctl
let best_delay = 0
let tries = 0
while tries < 8
  alterparam band_set = $&band
  alterparam vctl_set = $&vctl
  reset
  tran 2p $&search_stop 0 $&search_step
  let tap0_edge = -1
  let tap8_edge = -1
  let tap0_next = -1
  let tap8_next = -1
  meas tran tap0_edge when v(ref)=$&half rise=3
  meas tran tap8_edge when v(fb)=$&half rise=3
  meas tran tap0_next when v(ref)=$&half rise=4
  meas tran tap8_next when v(fb)=$&half rise=4
  set first = "$&tap0_edge"
  set last = "$&tap8_edge"
  set first_next = "$&tap0_next"
  set last_next = "$&tap8_next"
  setplot const
  let tap0_edge = $first
  let tap8_edge = $last
  let tap0_next = $first_next
  let tap8_next = $last_next
  if tap0_next < 0 or tap8_next < 0
    echo "error: the line gives no edges at vctl $&vctl"
    quit
  end
  let delay = (tap8_edge - tap0_edge + tap8_next - tap0_next)/2
  if abs(delay - target) < abs(best_delay - target)
    let best_delay = delay
    let best_vctl = vctl
  end
  if abs(delay - target) < 0.3e-12
    break
  end
  * the second point lies 30 mV towards the period
  if tries = 0
    let vctl_old = vctl
    let delay_old = delay
    if delay > target
      let vctl = vctl + 0.03
    else
      let vctl = vctl - 0.03
    end
    let tries = tries + 1
    continue
  end
  if abs(vctl - vctl_old) < 1e-6
    break
  end
  let slope = (delay - delay_old)/(vctl - vctl_old)
  let vctl_old = vctl
  let delay_old = delay
  let vctl = vctl - (delay - target)/slope
  if vctl < 0.4
    let vctl = 0.4
  end
  if vctl > 1.4
    let vctl = 1.4
  end
  let tries = tries + 1
end
let vctl = best_vctl
let line_delay_error_ps = (best_delay - target)*1e12
if abs(line_delay_error_ps) > 1
  echo "error: the vctl search in band $&band ended at $&vctl V, $&line_delay_error_ps ps from the period"
  quit
end
echo "line_band = $&band"
echo "line_vctl_v = $&vctl"
echo "line_delay_error_ps = $&line_delay_error_ps"

* the decks of the sweep and the events start from this point
set wr_singlescale
set wr_vecnames
wrdata lock.txt band vctl
quit
.endc
.end

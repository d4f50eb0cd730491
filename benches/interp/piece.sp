cobalt-strobe interpolators on the line, one piece of the sweep or the events
* run by benches/interp/interp.sh inside a run folder that holds header.spice, cells.spice,
* stimulus.spice with the lock point of the search, and links to the project's spice/ and benches/

.include benches/interp/dut.spice

.control
set num_threads=1
save v(wck) v(dqs) v(vdd_interp) i(vinterp) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
tran 10p $&stop 0 $&step_max
let pint = v(vdd_interp)*i(vinterp)
set wr_singlescale
set wr_vecnames
if phases_written > 0
  wrdata run.txt wck dqs pint phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
else
  wrdata run.txt wck dqs pint
end
quit
.endc
.end

cobalt-strobe interpolators on the line, one piece of the sweep or the events
* run by benches/interp/interp.sh inside a run folder that holds header.spice, cells.spice,
* stimulus.spice with the lock point of the search, and links to the project's spice/ and benches/

.include benches/interp/dut.spice

.control
set num_threads=1
save v(wck) v(dqs) v(vdd_interp) i(vinterp)
tran 10p $&stop 0 $&step_max
let pint = v(vdd_interp)*i(vinterp)
set wr_singlescale
set wr_vecnames
wrdata run.txt wck dqs pint
quit
.endc
.end

model fit, division ratio of div8 at 800 MHz
* run by benches/model/model.sh in a run folder holding header.spice and cells.spice

.include header.spice
.include cells.spice
.param period=1.25n

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2

vref ref_source 0 pulse(0 {vdd} 0.3n 80p 80p {period/2-80p} {period})
rref ref_source ref 50

xdiv ref clk_div vdd 0 div8
cload clk_div 0 30f

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25p 40n 0 25p
wrdata div8 ref clk_div
quit
.endc
.end

line bench, operating point of the line at the corner, as nodesets for the decks on line_dut.spice
* run by benches/common.sh inside a run folder that holds header.spice and cells.spice

.include header.spice
.include cells.spice
.include spice/delay_line.spice
.param cm=0.75 swing=0.2 period=1.25n
.include benches/line/line_dut.spice
.option method=trap klu

.control
set num_threads=1
op
print all > op.txt
quit
.endc
.end

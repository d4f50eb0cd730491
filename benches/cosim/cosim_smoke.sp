dll_ctrl cosimulation start-up sequence
* build first: make -f benches/cosim/cosim.mk cosim
* run from the repository root: ngspice -b benches/cosim/cosim_smoke.sp

.include build/corner/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/cosim/dll_ctrl_cosim.spice

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vground vss 0 0

* 100 MHz logic clock and reset
vclk clk_source 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rst_source rst_n 50

* writes to TIMING, COUNTS, WCODE and CTRL (band 2 override), then a STATUS read
vwrite write_source 0 pwl(0 0 105n 0 105.1n {vdd} 205n {vdd} 205.1n 0 305n 0 305.1n {vdd} 405n {vdd} 405.1n 0)
rwrite write_source reg_write 50
va0 a0_source 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd})
ra0 a0_source a0 50
va1 a1_source 0 pwl(0 0 500n 0 500.1n {vdd})
ra1 a1_source a1 50
va2 a2_source 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
ra2 a2_source a2 50
vw0 w0_source 0 pwl(0 0 100n 0 100.1n {vdd} 500n {vdd} 500.1n 0)
rw0 w0_source w0 50
vw1 w1_source 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
rw1 w1_source w1 50
vw2 w2_source 0 pwl(0 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0)
rw2 w2_source w2 50
vw4 w4_source 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0)
rw4 w4_source w4 50

* fb divider stand-in, toggling every four clk cycles as fb divided by 64 does
vfb fb_source 0 pulse(0 {vdd} 22n 80p 80p 39.92n 80n)
rfb fb_source fb_div 50

* stand-in guard and window
* c2 follows band bit b0, so coarse reads short (000011) in even bands and
* good (000111) in odd bands, and the search steps once before locking.
rhigh vdd tie_high 50
rlow vss tie_low 50

xctrl clk rst_n a0 a1 a2 w0 w1 w2 tie_low w4 tie_low tie_low tie_low reg_write
+ tie_low tie_low tie_low b0 tie_high tie_high tie_low tie_low tie_low tie_low tie_low tie_low fb_div
+ r0 r1 r2 r3 r4 r5 r6 r7 b0 b1 b2 line_reset arm cancel_en clk_en
+ wg0 wg1 wg2 wg3 wg4 wg5 rg0 rg1 rg2 rg3 rg4 rg5 locked cal_fail vdd vss dll_ctrl_cosim

* next-stage loads
xload0 b0 vss vss vdd vdd nc_b0 sky130_fd_sc_hd__clkbuf_4
xload1 b1 vss vss vdd vdd nc_b1 sky130_fd_sc_hd__clkbuf_4
xload2 b2 vss vss vdd vdd nc_b2 sky130_fd_sc_hd__clkbuf_4
xload3 line_reset vss vss vdd vdd nc_line_reset sky130_fd_sc_hd__clkbuf_4
xload4 arm vss vss vdd vdd nc_arm sky130_fd_sc_hd__clkbuf_4
xload5 cancel_en vss vss vdd vdd nc_cancel_en sky130_fd_sc_hd__clkbuf_4
xload6 clk_en vss vss vdd vdd nc_clk_en sky130_fd_sc_hd__clkbuf_4
xload7 wg0 vss vss vdd vdd nc_wg0 sky130_fd_sc_hd__clkbuf_4
xload8 wg1 vss vss vdd vdd nc_wg1 sky130_fd_sc_hd__clkbuf_4
xload9 rg3 vss vss vdd vdd nc_rg3 sky130_fd_sc_hd__clkbuf_4
xload10 locked vss vss vdd vdd nc_locked sky130_fd_sc_hd__clkbuf_4
xload11 cal_fail vss vss vdd vdd nc_cal_fail sky130_fd_sc_hd__clkbuf_4
cload0 b0 0 30f
cload1 b1 0 30f
cload2 b2 0 30f
cload3 line_reset 0 30f
cload4 arm 0 30f
cload5 cancel_en 0 30f
cload6 clk_en 0 30f
cload7 wg0 0 30f
cload8 wg1 0 30f
cload9 rg3 0 30f
cload10 locked 0 30f
cload11 cal_fail 0 30f

.option method=trap

.control
set num_threads=1
tran 20p 1u 0 100p
rusage trantime

let supply = -1
let reset_rise = -1
let reset_fall = -1
let search_rise = -1
let search_fall = -1
let band_step = -1
let arm_rise = -1
let lock_rise = -1
let clock_rise = -1
let cancel_rise = -1
let code_rise = -1
let fail_max = -1

meas tran supply find v(vdd) at=50n
let half = supply / 2
meas tran reset_rise when v(line_reset)=$&half rise=1
meas tran reset_fall when v(line_reset)=$&half fall=1
meas tran search_rise when v(line_reset)=$&half rise=2
meas tran search_fall when v(line_reset)=$&half fall=2
meas tran band_step when v(b0)=$&half rise=1
meas tran arm_rise when v(arm)=$&half rise=1
meas tran lock_rise when v(locked)=$&half rise=1
meas tran clock_rise when v(clk_en)=$&half rise=1
meas tran cancel_rise when v(cancel_en)=$&half rise=1
meas tran code_rise when v(wg0)=$&half rise=1
meas tran fail_max max v(cal_fail) from=30n to=1u

* STATUS read back from the bridge outputs
let status = 0
let weight = 1
foreach bit r0 r1 r2 r3 r4 r5 r6 r7
  let level = v($bit)[length(time) - 1]
  if level > 0.9
    let status = status + weight
  end
  let weight = weight * 2
end

let cycle = 10n
let reset_cycles = (reset_fall - reset_rise) / cycle
let first_pass_cycles = (search_rise - reset_fall) / cycle
let band_step_offset_ns = (band_step - search_rise) / 1n
let second_pass_cycles = (lock_rise - search_fall) / cycle
let code_step_cycles = (code_rise - lock_rise) / cycle
let arm_offset_ns = (arm_rise - reset_fall) / 1n
let clock_offset_ns = (clock_rise - lock_rise) / 1n
let cancel_offset_ns = (cancel_rise - lock_rise) / 1n

let measured = 1
foreach figure supply reset_rise reset_fall search_rise search_fall band_step arm_rise lock_rise clock_rise cancel_rise code_rise fail_max
  if $figure < 0
    echo missing measurement $figure
    let measured = 0
  end
end

let sequence_ok = 0
if measured
  if abs(reset_cycles - 2) < 0.2 & abs(first_pass_cycles - 12) < 0.2 & abs(band_step_offset_ns) < 1 & abs(arm_offset_ns) < 1 & abs(second_pass_cycles - 14) < 0.2 & abs(code_step_cycles - 1) < 0.2 & abs(clock_offset_ns) < 1 & abs(cancel_offset_ns) < 1 & fail_max < 0.2 * supply & status = 113
    let sequence_ok = 1
  end
  echo reset_cycles = $&reset_cycles
  echo first_pass_cycles = $&first_pass_cycles
  echo band_step_offset_ns = $&band_step_offset_ns
  echo arm_offset_ns = $&arm_offset_ns
  echo second_pass_cycles = $&second_pass_cycles
  echo code_step_cycles = $&code_step_cycles
  echo clock_offset_ns = $&clock_offset_ns
  echo cancel_offset_ns = $&cancel_offset_ns
  echo status = $&status
  echo cal_fail_max_v = $&fail_max
end
echo sequence_ok = $&sequence_ok
.endc

.end

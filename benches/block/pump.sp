pump dc characteristics
* run from the repository root: ngspice -b benches/block/pump.sp
* other corners: replace tt.spice by ss.spice or ff.spice in the first include

.include build/corner/tt.spice
.include spice/pump.spice

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 2
vss vss 0 0

* stand-in for replica_bias
iref_n vdd pump_bn 100u
xrn pump_bn pump_bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
iref_p pump_bp 0 100u
xrp pump_bp pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* up on, dn on, both idle
xup vdd vss vss vdd pump_bn pump_bp out_up vdd vss pump
xdn vss vdd vdd vss pump_bn pump_bp out_dn vdd vss pump
xidle vss vdd vss vdd pump_bn pump_bp out_idle vdd vss pump

vout out 0 0.85
vmeas_up out_up out 0
vmeas_dn out out_dn 0
vmeas_idle out_idle out 0

.control
set num_threads=1
option method=trap

foreach icp 050 100 150
  let icp_amp = $icp * 1e-6
  alter iref_n = icp_amp
  alter iref_p = icp_amp
  dc vout 0.4 1.3 0.01
  let i_up = i(vmeas_up)
  let i_dn = i(vmeas_dn)
  let mismatch = 200*(i_up - i_dn)/(i_up + i_dn)
  let offset = v(xidle.rep) - v(out)
  meas dc iup_055_$icp find i_up at=0.55
  meas dc iup_085_$icp find i_up at=0.85
  meas dc iup_115_$icp find i_up at=1.15
  meas dc idn_055_$icp find i_dn at=0.55
  meas dc idn_085_$icp find i_dn at=0.85
  meas dc idn_115_$icp find i_dn at=1.15
  meas dc mismatch_max_pct_$icp max mismatch from=0.55 to=1.151
  meas dc mismatch_min_pct_$icp min mismatch from=0.55 to=1.151
  meas dc mismatch_max_wide_pct_$icp max mismatch from=0.4 to=1.301
  meas dc mismatch_min_wide_pct_$icp min mismatch from=0.4 to=1.301
  meas dc replica_offset_max_$icp max offset from=0.55 to=1.151
  meas dc replica_offset_min_$icp min offset from=0.55 to=1.151
  wrdata /tmp/run/pump/dc_$icp i_up i_dn mismatch offset
end
.endc

.end

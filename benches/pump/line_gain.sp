line delay against vctl per band, for the loop gain table
* run from the repository root: ngspice -b benches/pump/line_gain.sp
* other corners: replace tt.spice by ss.spice or ff.spice in the first include
* the sixth rising edges of tap0 and tap8 belong to the same input edge, so D may exceed T

.include build/corner/tt.spice
.include spice/rx.spice
.include spice/delay_stage.spice
.include spice/replica_bias.spice
.include spice/tap_buf.spice
.include spice/delay_line.spice
.param period=1.25n vctl_level=0.85 band0=0 band1=0 band2=0
.option method=trap klu

vsup supply 0 {vdd}
rsup supply vdd 2
vck_p ck_p_source 0 pulse(0.65 0.85 0 80p 80p {period/2-80p} {period})
vck_n ck_n_source 0 pulse(0.85 0.65 0 80p 80p {period/2-80p} {period})
rck_p ck_p_source ck_p 50
rck_n ck_n_source ck_n 50
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vctl vctl 0 {vctl_level}

xrx ck_p ck_n line_p line_n vdd 0 rx
xline line_p line_n vctl b0 b1 b2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ pump_bn pump_bp vdd 0 delay_line
ctap0 tap0 0 40f
ctap1 tap1 0 40f
ctap2 tap2 0 40f
ctap3 tap3 0 40f
ctap4 tap4 0 40f
ctap5 tap5 0 40f
ctap6 tap6 0 40f
ctap7 tap7 0 40f
ctap8 tap8 0 40f

.control
set num_threads=1
save v(tap0) v(tap8) v(vdd)
compose levels values 0.55 0.65 0.75 0.85 0.95 1.05 1.15
let band = 0
while band < 4
  let bit0 = band % 2
  let bit1 = floor(band/2) % 2
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  let k = 0
  while k < length(levels)
    let level = levels[k]
    alterparam vctl_level = $&level
    reset
    tran 5p 14n 0 5p
    let half = 0.5*v(vdd)[0]
    meas tran edge0 when v(tap0)=$&half rise=6
    meas tran edge8 when v(tap8)=$&half rise=6
    let delay_ns = (edge8 - edge0)*1e9
    echo line band $&band vctl $&level delay_ns $&delay_ns
    let k = k + 1
  end
  let band = band + 1
end
quit
.endc
.end

.subckt replica_bias vctl b1 b2 cancel_on_b vbn vbp pump_bn pump_bp vdd vss

* degenerated v-to-i
* long channel, so the source resistor sets the transconductance; half width at half the current
xnvi ref vctl deg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration, twice the length for half the reference current, G at the stages unchanged
xrdeg deg vss vss sky130_fd_pr__res_high_po_0p35 l=8.54

* reference mirror
* long channel for matching with xpm
xpref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xpref, one to one
xpm vbn ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a sixth of a stage nfet starver, so a stage side runs at six times the reference current
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* floor current straight into the diode, so the line keeps running with vctl low; twice the length for the narrower diode
xrfloor vdd vbn vss sky130_fd_pr__res_high_po_0p35 l=42.66

* replica half-stage
* The stack is diode-connected at its midpoint, so vbp settles where the pfet starver passes exactly the nfet starver current.
* The half-stage is half of one stage side, which halves its current. Its transconductance alone
* drives the 20 pfet starver gates on vbp, and by estimate half a stage side keeps that pole near 100 MHz.
* half a stage pfet starver
xprs rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* half a stage pfet, held on
xprw vbp vss rps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half a stage nfet, held on
xnrw vbp vdd rns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half a stage nfet starver
xnrs rns vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pump reference, I_cp = m I_stage
* The models are binned by width, so the ratios come from repeating one unit, never from a wider device.
* The groups follow the delay gain of the bands and the canceller's charge gain, to hold the per-cycle gain in every band and state.
* Each unit is five stage-length pfets in series, which pass 0.156 to 0.162 of one of them at
* tt, ss and ff over the window. The references then carry a sixth of the pump current, and the
* pump repeats each reference device six times.
* always on, five units
xpu1a pump_bn vbp pu1a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu1b pu1a vbp pu1b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu1c pu1b vbp pu1c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu1d pu1c vbp pu1d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu1e pu1d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu2a pump_bn vbp pu2a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu2b pu2a vbp pu2b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu2c pu2b vbp pu2c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu2d pu2c vbp pu2d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu2e pu2d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu3a pump_bn vbp pu3a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu3b pu3a vbp pu3b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu3c pu3b vbp pu3c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu3d pu3c vbp pu3d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu3e pu3d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu4a pump_bn vbp pu4a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu4b pu4a vbp pu4b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu4c pu4b vbp pu4c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu4d pu4c vbp pu4d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu4e pu4d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu5a pump_bn vbp pu5a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu5b pu5a vbp pu5b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu5c pu5b vbp pu5c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu5d pu5c vbp pu5d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu5e pu5d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver

* one unit in bands 0 to 3
xpu6a ps6 vbp pu6a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu6b pu6a vbp pu6b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu6c pu6b vbp pu6c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu6d pu6c vbp pu6d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu6e pu6d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xsw6 ps6 b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* four units in bands 0 and 1
xpu7a ps4 vbp pu7a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu7b pu7a vbp pu7b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu7c pu7b vbp pu7c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu7d pu7c vbp pu7d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu7e pu7d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu8a ps4 vbp pu8a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu8b pu8a vbp pu8b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu8c pu8b vbp pu8c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu8d pu8c vbp pu8d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu8e pu8d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu9a ps4 vbp pu9a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu9b pu9a vbp pu9b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu9c pu9b vbp pu9c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu9d pu9c vbp pu9d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu9e pu9d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu10a ps4 vbp pu10a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu10b pu10a vbp pu10b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu10c pu10b vbp pu10c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu10d pu10c vbp pu10d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu10e pu10d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xsw4a ps4 b1 ps4x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw4b ps4x b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units with the canceller on
xpu11a ps1 vbp pu11a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu11b pu11a vbp pu11b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu11c pu11b vbp pu11c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu11d pu11c vbp pu11d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu11e pu11d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu12a ps1 vbp pu12a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu12b pu12a vbp pu12b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu12c pu12b vbp pu12c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu12d pu12c vbp pu12d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu12e pu12d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xsw1 ps1 cancel_on_b pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* two units with the canceller on in bands 0 to 3
xpu13a ps3 vbp pu13a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu13b pu13a vbp pu13b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu13c pu13b vbp pu13c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu13d pu13c vbp pu13d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu13e pu13d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu14a ps3 vbp pu14a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu14b pu14a vbp pu14b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu14c pu14b vbp pu14c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu14d pu14c vbp pu14d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu14e pu14d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xsw3a ps3 cancel_on_b ps3x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw3b ps3x b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* one unit with the canceller on in bands 0 and 1
xpu15a ps5 vbp pu15a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu15b pu15a vbp pu15b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu15c pu15b vbp pu15c vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu15d pu15c vbp pu15d vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xpu15e pu15d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one of five in series, 0.047 of a stage pfet starver
xsw5a ps5 cancel_on_b ps5x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw5b ps5x b1 ps5y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop
xsw5c ps5y b2 pump_bn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, wide for a small drop

* pump references
* Each reference carries the cascode of the output it feeds, at the same gate bias, so the
* mirror drains sit where the pump's own mirror drains sit at every current.
* one unit of the pump sink mirror
xnbn nbr pump_bn vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92
* one unit of the pump sink cascode
xncr pump_bn ncas nbr vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.25 ad=1.546 as=1.546 pd=11.24 ps=11.24
* same as xnbn, carries the reference current out of pump_bp
xnbm nbm pump_bn vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92
* same as xncr
xncm pump_bp ncas nbm vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.25 ad=1.546 as=1.546 pd=11.24 ps=11.24
* one unit of the pump source mirror
xpbp pbr pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* one unit of the pump source cascode, gate on vss as there
xpcr pump_bp vss pbr vdd sky130_fd_pr__pfet_01v8 w=5.33 l=0.15 ad=1.546 as=1.546 pd=11.24 ps=11.24

* cascode bias, a copy of the pump's
* The references and this bias can hold each other off with pump_bp high, so a trickle
* current starts the cascode gates. It lifts them about 15 mV above the pump's own.
* long and narrow, 1 to 2 uA
xpst ncas vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two thirds of xpbp, a ninth of the pump current
xpbn ncas pump_bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wide for near-threshold bias
xnb1 ncas ncas nb vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* same as the upper diode
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends replica_bias

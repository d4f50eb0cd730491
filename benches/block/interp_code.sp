interp testbench: code loading from standard-cell drivers, one Gray bit at a time at 800 MHz
* run from the repository root: ngspice -b benches/block/interp_code.sp
* other corners: replace ff.spice by tt.spice, ss.spice or ss_cold.spice in the first include

.include build/corner/ff.spice
.include spice/interp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n edge=80p
.param enable_at=10n hold={4*period}

* supply through 2 ohm
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vload load_supply 0 {vdd}

* phases 45 degrees apart, each through an inv_4 with 10 fF of route
.subckt phase_source out vdd params: delay=0
vsource in 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_4
croute out 0 10f
.ends
xp0 p0 vdd phase_source delay={0*period/8}
xp1 p1 vdd phase_source delay={1*period/8}
xp2 p2 vdd phase_source delay={2*period/8}
xp3 p3 vdd phase_source delay={3*period/8}
xp4 p4 vdd phase_source delay={4*period/8}
xp5 p5 vdd phase_source delay={5*period/8}
xp6 p6 vdd phase_source delay={6*period/8}
xp7 p7 vdd phase_source delay={7*period/8}

* code lines from the logic's output cells, 100 ps input edges, 5 fF of route
* The bus runs 0, 1, 2, 4, 8, 16, 32, 0, each value held four cycles, so every Gray bit is
* set and cleared once, and each hold starts at a moving point of the cycle.
.param t1={enable_at+3*hold+0.13*period} t2={t1+hold+0.13*period} t3={t2+hold+0.13*period}
.param t4={t3+hold+0.13*period} t5={t4+hold+0.13*period} t6={t5+hold+0.13*period} t7={t6+hold+0.13*period}
vg0 g0_in 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0)
vg1 g1_in 0 pwl(0 0 {t2} 0 {t2+100p} {vdd} {t3} {vdd} {t3+100p} 0)
vg2 g2_in 0 pwl(0 0 {t3} 0 {t3+100p} {vdd} {t4} {vdd} {t4+100p} 0)
vg3 g3_in 0 pwl(0 0 {t4} 0 {t4+100p} {vdd} {t5} {vdd} {t5+100p} 0)
vg4 g4_in 0 pwl(0 0 {t5} 0 {t5+100p} {vdd} {t6} {vdd} {t6+100p} 0)
vg5 g5_in 0 pwl(0 0 {t6} 0 {t6+100p} {vdd} {t7} {vdd} {t7+100p} 0)
xd0 g0_in 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_2
xd1 g1_in 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_2
xd2 g2_in 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_2
xd3 g3_in 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_2
xd4 g4_in 0 0 vdd vdd g4 sky130_fd_sc_hd__buf_2
xd5 g5_in 0 0 vdd vdd g5 sky130_fd_sc_hd__buf_2
cg0 g0 0 5f
cg1 g1 0 5f
cg2 g2 0 5f
cg3 g3 0 5f
cg4 g4 0 5f
cg5 g5 0 5f

* enable from the logic
ven en_in 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
xden en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xinterp p0 p1 p2 p3 p4 p5 p6 p7 g0 g1 g2 g3 g4 g5 en clk vdd 0 interp

* output into the chip's clock buffer
cclk clk 0 30f
xclk_load clk 0 0 load_supply load_supply clk_buffered sky130_fd_sc_hd__clkbuf_4

.csparam period={period} t_end={t7+4*hold}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7}
.option method=trap
.control
set num_threads=1
tran 5p $&t_end 0 10p

* Each hold is read at its last rising edge. The move counts steps of period/64 from the
* code-0 hold, wrapped into -0.5 to 63.5.
let vhalf = 0.5*v(vdd_source)[0]
let step = period/64
let ends = vector(8)
let ends[0] = t1
let ends[1] = t2
let ends[2] = t3
let ends[3] = t4
let ends[4] = t5
let ends[5] = t6
let ends[6] = t7
let ends[7] = t_end
let moves = vector(8)
let k = 0
let reference = 0
while k < 8
  let from = ends[k] - 1.2*period
  let to = ends[k] - 0.1*period
  let edge_at = -1
  meas tran edge_at when v(clk)=vhalf rise=1 from=$&from to=$&to
  if edge_at < from
    echo "interp_code: no rising edge in hold $&k"
    quit 1
  end
  let phase = edge_at - period*floor(edge_at/period)
  if k = 0
    let reference = phase
  end
  let move = (phase - reference)/step
  let move = move - 64*floor((move + 0.5)/64)
  let moves[k] = move
  let k = k + 1
end
echo "bus     0  1  3  7 15 31 63 0 (steps expected)"
let k = 0
while k < 8
  let m = moves[k]
  echo "hold $&k moved $&m steps"
  let k = k + 1
end
quit
.endc
.end

# cobalt-strobe

cobalt-strobe is a multiphase delay-locked loop for the DRAM interface of a memory controller, on SKY130 at 1.8 V ±5 % from −40 to 105 °C. A differential DRAM clock of 400 to 800 MHz drives a differential current-starved delay line whose delay is held at one input period, so its eight taps sit 45° apart. Two current-mode phase interpolators mix adjacent taps into a write-data clock (`wck`) and a read-strobe clock (`dqs`), each set in 64 steps a cycle. A switched-capacitor ripple canceller between the charge pump and the loop capacitor keeps the pump's per-cycle waveform off the control node once the loop has locked. Start-up, band search, lock monitoring and the register block are SystemVerilog logic on a divided clock.

Every analog block is a hand-written ngspice subcircuit on the PDK's `nfet_01v8`, `pfet_01v8`, poly resistors and `cap_mim_m3_1`, one block a file under `spice/`. The logic is `rtl/dll_ctrl.sv`.

```
 ck_p/ck_n -> rx -> lead (dummy) -> stage0 (dummy) -> stage1 .. stage8 -> stage9 (dummy)
                                     | d0 -> tap_buf: ref, tap0    ^ vbn vbp    | d1..d8 -> tap_buf: tap, phase, fb
                                     | tap_buf (d0..d7) --> tap_out0..tap_out7
                      +--> pfd (ref, fb) ------------------------------------------+
                      |     | up dn               | replica_bias <-- vctl          +--> interp (phase1..8) --> wck
                      |     v                     |   | pump bias                  +--> interp (phase1..8) --> dqs
                      |    pump --> canceller --> vctl --> window --> vctl_low/high, margin_low/high
                      |              ^ phase 4 from tap3 tap4 tap7   
                      +--> guard <-- tap0..tap8 --> coarse[5:0] early late
 rx --> div8 --> clk_div --> dll_ctrl --> band, line_reset, arm, cancel_en, clk_en, Gray codes
 tap8 --> div8 --> div8 --> fb_div --^
```

Each tap buffer has a pre-driver that feeds a `tap` driver for the guard, the canceller and the fb divider, and two equal clock drivers. Every driver of every tap has a load, so each pre-driver carries the same gates, and the PFD's ref and fb come from the same driver of tap0 and tap8 and carry equal loads whatever the interpolator codes do. The eight tap outputs of the IP, 45° apart, come from clock drivers that no internal block uses. They are sized for the load that every testbench gives them, as it gives `wck` and `dqs`: 30 fF, the input of a `sky130_fd_sc_hd__clkbuf_4` on the load supply and 10 fF of route.

| tap buffer | `tap` | `clock_a` | `clock_b` |
|---|---|---|---|
| tap0 | guard clock | `tap_out0` | `ref` |
| tap1 to tap7 | guard, canceller | `phase1` to `phase7` | `tap_out1` to `tap_out7` |
| tap8 | guard, fb divider | `phase8` (the interpolators' phase 0) | `fb` |

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet). Unless a row says otherwise, it comes from the full sign-off run of `.ci/run` on a clean clone of commit `9a56ce8`, whose every row figure the clean-clone run of `efe9e06` repeated to the printed digit (`signoff run signoff/dll.toml`, every bench at tt, ss and ff, 20 mismatch samples of the line, the line, interpolator and pump benches at ss and −40 °C, and the recovery bench at ss), with the DRAM clock at 0.75 V common mode and 200 mV on each side. The noise and flow benches are not built yet, so their rows stand in `signoff/pending`. The line, interpolator and pump benches at four crossings of the specification's ranges are in `doc/crossings.rst`, from `make crossings` on `57c342a`, with the interpolator and pump benches at ff with high R and C rerun on `0d097cc`. Every row is met there except the band overlap at ss with low R and C (7.95 %). The interpolators' INL at 800 MHz is 0.48 to 0.69 steps and their DNL 0.39 to 0.50 steps at the four crossings, with every code step moving forward.

| figure | tt | ss | ff | specification | bench |
|---|---|---|---|---|---|
| line delay inside the window (ns) | 0.901 to 3.848 | 1.200 to 4.709 | 0.680 to 3.058 | covers 1.25 to 2.5 | line, window read at the corner |
| least band overlap (%) | 28.5 | 13.4 | 46.4 | ≥ 10 | line, window read at the corner |
| least band overlap between the margins (%) | 22.7 |  |  | not judged | line |
| band overlap and worst spacing at −40 °C and 1.71 V (%) |  | 19.0, 2.47 |  | ≥ 10, ≤ 8 (judged at ss) | line |
| worst tap spacing error at the tap outputs, no mismatch, five input conditions (%) | 1.48 | 1.53 | 1.52 | ≤ 8 | line |
| worst tap spacing error at the tap outputs, 20 mismatch samples (%) | 12.04 (6 of 20 over, best 3.37) |  |  | ≤ 8 | line |
| ref to fb buffer skew (ps) | −0.28 |  |  | 10 (tap0/tap8 share) | line |
| line on its own supply, tap outputs included (mW) | 5.89 | 5.32 | 6.61 | 4.3 share with the receiver at tt | line |
| interpolator INL at 800 MHz (steps) | 0.546 | 0.593 | 0.587 | ≤ 1.5 | interp |
| interpolator DNL at 800 MHz (steps) | 0.476 | 0.462 | 0.586 | ≤ 1 (project row) | interp |
| stalled or backward code steps at 800 MHz, both outputs | 0 | 0 | 0 | 0 (project row) | interp |
| interpolator INL at 800 MHz (steps), stalled or backward steps, at −40 °C and 1.71 V |  | 0.688, 0 |  | ≤ 1.5, 0 (project rows, judged at ss) | interp |
| interpolator INL / DNL at 400 MHz (steps) | 0.935 / 1.134 | 0.638 / 0.790 | 1.339 / 1.728 |  | interp |
| interpolator glitches | 0 | 0 | 0 | 0 | interp |
| edge displacement on code steps at 800 MHz, rise / fall (ps) | 1.34 / 10.80 | 3.47 / 23.89 | 0.88 / 0.88 |  | interp |
| largest move of `dqs` when the write code alone crosses a tap pair, 800 MHz (ps) | 0.78 | 2.05 | 0.66 |  | interp |
| phase output spacing error with both codes at 0 / at 16 (%), largest phase move between them (ps) | 8.42 / 8.41, 0.46 | 14.24 / 14.65, 0.91 | 5.12 / 5.06, 0.20 |  | interp |
| power of both interpolators (mW) | 1.941 | 1.632 | 2.334 | 1.8 share at tt | interp |
| ripple bypassed / canceller on (mV) | 5.16 / 1.24 | 4.82 / 0.93 | 5.78 / 1.34 |  | pump |
| ripple ratio | 0.240 | 0.193 | 0.232 | ≤ 0.5 (0.33 stretch) | pump |
| ripple ratio at −40 °C and 1.71 V |  | 0.224 |  | ≤ 0.5 (judged at ss) | pump |
| one-cycle charge gain, low / high vctl | 0.85 / 0.64 | 0.82 / 0.45 | 0.83 / 0.83 | 0.5 to 1 | pump |
| static offset bypassed / on (ps) | +6.3 / −0.4 | +10.5 / +5.7 | +16.3 / +11.6 |  | pump |
| locked | 1 | 1 | 1 | 1 | loop |
| static phase error at ref and fb (ps) | 0.8 (fb early) | 5.3 (fb late) | 11.9 (fb late) | ≤ 50 | loop |
| same, differential stage0 to stage8 (ps) | −0.9 | +4.4 | +12.5 |  | loop |
| overshoot of a +1.5 % period step, transistors / model (%) | 0.13 / 0 | 0.25 / 0 | 0.24 / 0.77 | ≤ 5 (transistors) | loop |
| 10 % settling after that step, transistors / model (ns) | 27.91 / 27.91 | 43.14 / 57.09 | 13.96 / 13.96 |  | loop |
| model against transistors on that settling (%) | 0.00 | 32.35 | 0.00 | ≤ 20 | loop |
| read-strobe deterministic jitter, noiseless (ps pp) | 0.55 | 0.32 | 0.67 | ≤ 12 | loop |
| read-strobe duty-cycle error (%) | 2.38 | 6.06 | 0.18 | ≤ 2 (stretch) | loop |
| power at 800 MHz, the eight tap outputs loaded (mW) | 8.616 | 7.684 | 9.934 | ≤ 8 at tt | loop |
| lock time from reset at 400 MHz, band search included (µs) | 5.98 | 4.86 | 8.22 | ≤ 20 | model |
| loop bandwidth over input frequency, worst band and frequency (−3 dB of the period step's response) | 0.0300 | 0.0153 | 0.0481 | ≤ 0.05 | model |
| overshoot of a +1.5 % period step, worst band, frequency and canceller state (%) | 0.00 | 0.00 | 1.07 | ≤ 5 | model |
| harmonic locks, lock failures (272 starts, 400 to 800 MHz) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model |
| worst static phase error over the sweep, both canceller states (ps) | 34.0 | 27.4 | 44.0 | ≤ 50 | model |
| device area of every block (µm²) | 2908 |  |  | reported | model |
| smallest settled per-cycle gain a inside the margins (largest) | 0.0784 (0.136) | 0.0466 (0.0837) | 0.0956 (0.190) | 0.03 and the bound of the loop's delays (architecture) | model |
| two lags of the stages' bias behind vctl at 0.625 / 0.825 / 1.025 V (ns) | 0.98 + 0.98 / 0.84 + 0.84 / 0.73 + 0.73 | 1.07 + 1.07 / 0.60 + 1.44 / 0.74 + 0.99 | 0.89 + 0.89 / 0.67 + 0.74 / 0.55 + 0.61 |  | model |
| canceller's first-transfer / settled gain, five pump units, low and high window end | 0.824 / 0.884, 0.615 / 0.839 | 0.803 / 0.897, 0.429 / 0.729 | 0.809 / 0.852, 0.787 / 0.851 |  | model |
| the same with fifteen pump units | 0.716 / 0.815, 0.810 / 0.923 | 0.721 / 0.857, 0.483 / 0.799 | 0.660 / 0.747, 0.883 / 0.920 |  | model |
| logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | logic |
| recovery after a band override to 7 at 800 MHz: restored, restart after band 7 (ns), fb edges after it | | 1, 160, 70 |  | 1 (judged at ss) | recovery |

The interpolator rows hold with every code input (`wg0` to `wg5`, `rg0` to `rg5`, each the gate of one inverter) driven by a `sky130_fd_sc_hd__buf_2` on the IP supply through 5 fF of route, the standard cell that the code inputs are specified with.

The model is an event simulation of edges on fits measured by the model bench at the same corner (`doc/model.rst`), not a transistor run, and its static error leaves out the tap buffers' skew. It carries the loop's own delays: the stages' bias behind vctl through two lags in cascade, fitted from 50 mV vctl steps against held runs, and the canceller's residue, each packet reaching vctl in a first share at the end of phase 4 and the rest over later transfers. Its bandwidth and overshoot come from a simulated +1.5 % step of the input period (`doc/model.rst`). The logic bench runs the logic around the model on hand-made parameter sets, so no corner bears on it.

The loop relocks from a preset vctl a tenth of a period late and holds lock at tt, ss and ff through the canceller's enable, and the logic's flags agree. A +1.5 % step of the input period overshoots by 0.13, 0.25 and 0.24 % at tt, ss and ff on transistors, and by at most 1.07 % in the model's sweep of every band, frequency and canceller state, whose −3 dB bandwidth stays under 0.049 of the input, so the loop is first order (R29 to R32 in `doc/design_review.rst`). The model settles with the transistors at tt and ff and 32 % slower at ss. Every phase output carries a load that no code changes, because each tap drives two fixed pairs and one clocked inverter in each interpolator, and the interpolators' INL at 800 MHz is 0.55 to 0.59 steps with DNL under 0.6 steps at the three corners, and 0.69 steps at ss and −40 °C, with every code step moving forward. The eight tap outputs are loaded like `wck` and `dqs`, and with them the IP draws 8.616 mW at tt, 8 % over the specification's 8 mW. The 20 mismatch samples of the tap spacing also miss. Each miss stands in `signoff/pending` with its figures. A band override to 7 at 800 MHz at ss, which swallows every pulse before fb, ends with the logic back in RESET at band 0 and fb running again (recovery bench).

![lock transient at tt](doc/lock_transient.png)

The plots under `doc/` are made by `make plots` (`doc/plots/plots.py`) from the typical loop run and the typical line bench, those committed from the runs of the clean-clone `.ci/run` of `feece37`. Before the relock, at the left of the lock transient, the line sits in band 0 with `arm` low.

## Run time

`.ci/run` on a clean clone of `efe9e06` with an empty HOME and a copy of the shared folder beside it, on an 8-core machine with nothing else running but a memory probe, took 53.8 minutes of wall time and 22,306 s of CPU (372 core-minutes, user and system time of every process it started): `spec` in 2616 s and the planted faults 3 of 3 in 430 s. It ended SIGNOFF OPEN with the lock check passed: every failing item is on the pending list. The commit after it changes the README and the figures of pending rows alone. At most 12 ngspice runs went on at once, holding 7.96 GB between them, and the machine never had less than 15.7 GB available. The run is over the budget of 200 core-minutes that keeps it inside CI's 120 minutes on a 2-core machine, and it stands in `signoff/pending` as `ci_budget`. The flow, the noise bench and the drawn pump and canceller are still to come. Its loop bench took 1,922 to 2,292 s of ngspice CPU a corner, of which the transistor deck 1,327 to 1,453 s, under the 30 minutes that a deck may take on this machine. The clean-clone runs of `9a56ce8` and `8d23525`, with the same code latches, took 370 and 353 core-minutes and 52.9 and 49.7 minutes of wall time; that of `942fbba`, before the present code latches of the interpolators and the interp bench at ss and −40 °C, took 326 core-minutes and 47.4 minutes, with transistor decks of 1,096 to 1,247 s, and that of `328b3b8`, before the tap outputs, the fixed-load interpolators, the fb monitor and the recovery bench, 283 core-minutes and 50.1 minutes.

The clean-clone run of `53e3f11` took 264 core-minutes and 44.6 minutes of wall time, with loop decks of 1,169 to 1,280 s. The runs of `2c115ed` and `e3a85b1` took 236 core-minutes, and that of `acd9517`, the first with the loop bench's period step (its deck runs to 630 ns in place of 470 ns) and the model's fit decks beside it, 295 core-minutes and 52.5 minutes of wall time, with the same loop deck taking a quarter more CPU than in the run of `53e3f11`.

Since `2c115ed` (also 236 core-minutes), each bench solves the line's operating point once at its corner and gives it to every deck on the line's test circuit as nodesets, in place of gmin stepping before each of their transients, and every deck waits for a free core. On `signoff sim` at tt the first cut took the line bench with its samples from 2,853 to 2,159 s of ngspice CPU with the same figures, and with 16 copies of a line fit deck at once on the 8 cores each took a quarter more CPU than with 8. In the whole run the line bench took 1,979 s in place of 2,145 s and its samples 1,211 s in place of 1,262 s, while the loop decks, which did not change, took 3,218 s in place of 2,797 s: the CPU that a deck reports moves by up to a sixth from one run to the next on this machine, as much as these cuts save. The attempts are in `doc/design_failures.rst`, run cost attempts.

Every bench runs ngspice single-threaded through `benches/run_ngspice.sh`. Decks that do not depend on one another run side by side (`bench_spawn` in `benches/common.sh`), each deck starts only while fewer ngspice runs than cores are going on the machine and 2 GB of memory is free (the peak resident memory of a deck of `57c342a`, read while it ran, was about 1.5 GB for the loop deck and 0.5 to 0.9 GB for the line, interp and pump decks), and each writes its exit status to a file beside its log, which the bench reads when it joins it. The CPU column is the ngspice CPU of each corner in the run of `efe9e06`, with the machine full, where a deck takes more CPU than on an idle machine.

| bench | contents | ngspice CPU a corner in CI (s) |
|---|---|---|
| line | rx, line, tap buffers with the real PFD, copies of the other tap loads and the tap outputs' `clkbuf_4` loads; the window deck for the corner's flag levels, then a delay sweep of 8 bands at the table points and the four levels, a run a band; vctl search for D = T at five input conditions, a run each; a mismatch sample searches and measures the spacing alone | 610, 537 and 688 at tt, ss and ff, 583 at ss and −40 °C, and 1623 for the 20 samples |
| interp | rx, line and both interpolators with their output loads, every code line from a `sky130_fd_sc_hd__buf_2` with 5 fF of route; a band scan and the line fit of the bracketing bands for the band and start of a vctl search a rate, then at each rate the 64-code sweep with Gray stepping every four cycles (three and a half at 400 MHz) at 8 launch phases in two decks from preset codes, at 800 MHz with the write code stepping alone into every tap pair and from 63 to 0, the last 800 MHz deck going on to the phase outputs at codes 0 and 16 and the band change and line reset with en low, all side by side | 1268, 1203 and 1507 at tt, ss and ff, and 1030 at ss and −40 °C |
| pump | a band scan and the line fit of the bracketing bands for the band and start, then rx, line, PFD, pump, canceller and window in a closed loop, bypassed then on, beside a charge-gain deck with a 20 ps kick at both window ends | 397, 408 and 443 at tt, ss and ff, and 442 at ss and −40 °C |
| loop | a band scan and the line fit of the bracketing bands, then the whole `strobe_dll` with `dll_ctrl` in d_cosim from the relock for 630 ns with the period step at 470 ns, beside the model bench's fit decks, then the model's same step from the transistors' lock point | 2104, 1922 and 2292 at tt, ss and ff (the transistor deck 1415, 1327 and 1453) |
| model | its own fit decks (line delay at 7 vctl points in 8 bands, the pulse survival of each band under a falling input period, the bias lags at three levels, pump currents in every band and canceller state and zero-skew charge, vctl capacitance and the canceller's gains over six transfers with five and fifteen pump units, guard window, window thresholds, divider), then 272 cold starts, the gain sweep and the period steps of the model | 626, 589 and 809 at tt, ss and ff |
| logic | Icarus reset test of `dll_ctrl`, then fourteen self-checking cases of the logic around the event model | about 1, and 1 minute for the first build |
| recovery | the loop deck with its own stimulus at ss alone: CTRL with band_override at band 7 at 800 MHz, then COUNTS and TIMING, for 320 ns | 385 at ss |

The faults ran the line bench with the band slip once at ss and −40 °C and the model bench with the pump slip at three corners, each with its own fit decks, in 430 s of wall time. No deck passed 30 minutes of CPU, so no corner needs the two-run form. A loop deck with a 20 ps step ceiling in place of 10 ps took 56 % less CPU but moved the static phase error at tt from −0.83 to −4.30 ps, against a period step whose 5 % overshoot is 0.9 ps, so the ceiling stays (`doc/design_failures.rst`, run cost attempts). `make crossings` runs outside CI and took about 75 minutes of wall time on `57c342a`, one bench at a time beside other runs, each bench also running its copy at −40 °C that the cold rows ask for.

## Loop design

The loop is first order. Each input cycle the phase error shrinks by the factor (1 − a), with a = g_c · I_cp · K_dl / C_vctl, where g_c is the canceller's settled charge gain (1 when bypassed) and C_vctl is every capacitance on vctl. The loop also carries about three cycles of pure delay and the stages' bias behind vctl, so a must stay between 0.03 and the bound that those delays set, about 0.2 with the present bias path, in both canceller states at every corner, band and frequency (R29 to R32 in `doc/design_review.rst`).

The pump current is set by repeated units of a quarter of a 0.7/0.3 pfet on vbp, so it follows the stage current. The band bits switch units in and out, because K_dl of a band grows with its delay at the same vctl:

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| units | 15 | 12 | 10 | 9 | 7 | 6 | 6 | 5 |
| pump current over band 7's at 0.85 V, tt | 2.84 | 2.30 | 1.94 | 1.75 | 1.38 | 1.19 | 1.19 | 1 |

Inside a band K_dl falls about threefold from mid-window to the window's top. A gain shaper in `replica_bias` therefore raises the pump current there: a differential pair steers a tail of 1.5 times the units' base current into the pump reference as vctl passes 0.555 of the supply, where the window levels sit too, which takes the UP current with five units from 53 µA at 0.85 V to 141 µA at 1.15 V at tt (model bench's pump fit). The canceller now delivers most of each packet in the φ4 after its pulse, so the pump has no extra units with the canceller on. The kit's models are binned by width, so every unit is the same device. UP and DN stayed within 4 % of each other over the window at tt, ss and ff in a DC deck of the pump and its bias (development run, schematic).

The stages' bias follows vctl through the vbn diode, three units of a sixth of a stage nfet starver fed by a one-to-three mirror with the floor current drawn through it, and a replica of a whole stage side for vbp. Its two lags are about 1 ns each at the window's low end, against 2.8 ns before (model bench lag fit, Results). The pump references carry a quarter of the pump current each, since the pump's mirrors are four units of theirs.

The canceller keeps the pump's pulses off vctl: while it is on, C1 to C3 hang on the pump node through static switches and take the pulse, and in phase 4 (tap4 to tap7, after the pulse) the pump node, C1 and C3, and C2 each meet vctl through their own low-threshold switch, with half-size dummies on vctl, so every node of the stack ends the phase at vctl. Bypassed, the pump node and C1 to C3 sit on vctl. The enable is retimed to the end of phase 4.

The loop capacitor is four plates of 149 µm², and vctl carries 1.419 and 1.379 pF, 1.600 and 1.545 pF, and 1.278 and 1.224 pF (bypassed, with the canceller on) at tt, ss and ff, measured from a known 10 fC charge by the model bench's fit decks. The model bench sweeps the settled a over 400 to 800 MHz, both canceller states and every vctl inside the margin comparators on the fit of its own corner, and steps the input period by +1.5 % at each point of the same sweep with the loop's delays in the model (schematic, clean-clone `.ci/run` of `9a56ce8`):

| corner | smallest a inside the margins | largest a | −3 dB bandwidth over input frequency | overshoot of the period step (%) |
|---|---|---|---|---|
| tt | 0.0784 | 0.136 | 0.0300 | 0.00 |
| ss | 0.0466 | 0.0837 | 0.0153 | 0.00 |
| ff | 0.0956 | 0.190 | 0.0481 | 1.07 |

At ss the 800 MHz lock sits at 0.97 V on the shaper's steepest rise, and the model settles 32 % slower than the transistors there; its pump current there would have to be about 28 % higher to agree (`dll:spec:model_agreement` in `signoff/pending`). The canceller's first transfer still leaves 40 % of a packet for later cycles at the top of the window at ss, against the 10 % aimed at, and its one-cycle charge gain there is 0.447 (`canceller_first_share` and `canceller_charge_gain_ss`), while the loop's period step overshoots by at most 0.25 % on transistors.

![delay line tuning](doc/tuning_curves.png)

## Use

The project needs the `signoff` command of this machine image, ngspice with XSPICE and `d_cosim`, Verilator, Icarus Verilog, g++ and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the sign-off of this project. Its last line gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the d_cosim library of the logic and the measurement tool, then runs the closed loop at the typical corner through `signoff sim signoff/dll.toml loop --corner tt` and prints its figures and the state of its rows (15 to 35 minutes, by machine); a missed row does not fail it |
| `make check` | runs the tests of the measurement code and the logic's Icarus tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | installs matplotlib and NumPy with pip, then remakes the committed plots from the typical loop run and line bench |
| `make model` | builds the loop model `build/bin/model_run FIT_FILE`, which prints the model bench's figures from a fit file (`doc/model.rst`) |
| `make dev-behavioural` | the behavioural loop deck `benches/dev/loop_behavioural.sp`, used to set C_L, m and the per-cycle gain |
| `make headers` | corner headers in `build/corner/` for the block decks under `benches/block/` |
| `make step-cases` | runs the loop bench at tt, ss and ff with the input period stepped down by 1.5 % and with the canceller bypassed, outside sign-off, six runs side by side (about 40 minutes on 8 cores), and rewrites `doc/step_cases.rst` from them |
| `make crossings` | runs the line, interpolator and pump benches once at each crossing of the specification's ranges, outside sign-off, and rewrites `doc/crossings.rst` with every figure against its limit. A bench that stops there is a row of that table, not a failure of the command |

The development decks under `benches/block` (PFD, pump, canceller, window, guard, divider and the interpolator's code loading from standard cells) run from the repository root, for example `ngspice -b benches/block/guard.sp`, after `make headers`, which also writes the header `ss_cold` (slow process, 1.71 V, −40 °C).

A bench runs its independent decks side by side while the machine has idle cores. On a machine shared with other work, `BENCH_JOBS=2 signoff sim ...` holds each bench to two decks at once. `.ci/run` keeps the output of `make check` in `build/ci.log` as well, and when it fails it prints, after `signoff/pending`, every failed item that no pending row carries, with the end of the log that the item names.

## Closed-loop run

The loop bench (`benches/loop/loop.sh`) starts the transistor loop near lock from preset codes and a preset vctl, as a relock after a clock or power state in which vctl was held. vctl starts from an initial condition where the line fit at the corner puts the delay of the chosen band a tenth of a period late, and the bench writes TIMING (lock 4, settle 4) and then CTRL with enable, band_override and relock through the register port, toggling `reg_write` at 50 and 95 ns after `rst_n` rises at 20 ns. The relock takes `dll_ctrl` from IDLE straight to LOCKING in that band, without the line reset, SETTLE or DECIDE, and after four good samples into TRACK, where the logic enables the canceller. Cold start and band search are run by the model (`doc/model.rst`). The band is the one whose lock point for 1.25 ns lies nearest the middle of the window, between the window levels measured by the bench's own window deck (`build/bin/band_choice`), band 1 at tt. The bench finds it by a scan of every band at 0.85 V and a line fit of the two bands that bracket 1.25 ns there (`doc/model_fit.rst`). The loop holds lock through a 128-cycle window that ends at 470 ns (376 input cycles), and the lock figures come from its last 64 cycles. The input period then steps by +1.5 % and the run goes on to 630 ns with a 10 ps step ceiling, so that `loop_measure` reads the step response: the error first jumps by minus the step (18.75 ps), and the overshoot and the 10 % settling time are read after the error's own pattern over eight cycles, taken from the lock window, has been subtracted.

`locked` is 1 only when, through the last 128 cycles, the error at ref and fb stays inside 50 ps, tap2 and tap4 sit a quarter and half a period after ref within a sixteenth of a period (so a line holding 2T or 3T fails), the logic's `locked` is high, `cal_fail` low and `cancel_en` high (low throughout where CTRL bypasses the canceller), and the mean error of the last 32 cycles is within 2 ps of that of the first 32. Every bench runs ngspice through `benches/run_ngspice.sh`, which fails on an error, an aborted transient or a failed measure.

The loop bench also runs the model bench's fit decks at the corner beside the transistor deck, and gives the model (`build/bin/model_step`) the same +1.5 % period step at the same band and canceller state, started from the transistors' lock point: the model scales the band's delay until it settles at the vctl that `loop_measure` reads over the figure window (`lock_vctl_v`). `model_settle_error_pct` is the difference of the two 10 % settling times over the transistors' one, and the bench prints the model's overshoot beside the transistors'. In the clean-clone `.ci/run` of `9a56ce8` (schematic) the transistors overshoot by 0.13, 0.25 and 0.24 % at tt, ss and ff and the model by 0, 0 and 0.77 %, and the settling times differ by 0.00, 32.35 and 0.00 %. `make step-cases` runs the same bench with the period stepped down and with the canceller bypassed at every corner (`doc/step_cases.rst`); its table comes from the loop before the present canceller, bias path and pump units and was not rerun.

The loop deck holds about 1,450 transistors: 1,271 in `strobe_dll` (408 in the line with its replica bias and gain shaper, 442 in the two interpolators, 110 in the guard, 48 in the canceller, 43 in the window, 38 in the PFD, 37 in the pump, 111 in the logic clock divider and the two fb dividers and 34 in the receiver), 84 in the logic's output drivers and 100 in the ten `clkbuf_4` loads of `wck`, `dqs` and the tap outputs. That is over the architecture's budget of 1,000. Its transistor deck took 1,327 to 1,453 s of CPU a corner for the 630 ns run in the clean-clone `.ci/run` of `efe9e06`.

The recovery bench (`benches/loop/recovery.sh`) runs the same deck at ss with a stimulus of its own (`benches/loop/recovery_stimulus.sh`) for 320 ns at 800 MHz. From IDLE with vctl at 0.9 V it writes CTRL with band_override at band 7 at 50 ns, then COUNTS (reset count 2) and TIMING (settle count 24, lock count 4), and holds the address at FLAGS from 175 ns, so that `reg_rdata[0]` shows fb_lost. `build/bin/recovery_measure` reads the band, `line_reset`, `cancel_en` and `reg_rdata[0]` from `trace.txt` and the ref and fb edges from `loop.txt`. `fb_restored` is 1 when fb kept at most a quarter of ref's edges in band 7, the logic then reset the line at band 0 with the canceller bypassed, fb_lost read 0 before that and 1 after, and at least 16 fb edges followed. In the clean-clone `.ci/run` of `9a56ce8` at ss (schematic), band 7 came at 71.5 ns and fb kept none of 120 ref edges, the restart came 160 ns (16 `clk_div` cycles) later, and 70 fb edges followed. The deck took 423 s of CPU.

## Registers

`dll_ctrl` takes writes through a toggle on `reg_write`, synchronised to `clk_div`, with `reg_addr` and `reg_wdata` held for 4 `clk_div` cycles.

| addr | register | fields |
|---|---|---|
| 0 | CTRL | [0] enable, [1] cancel_bypass, [2] band_override, [5:3] band, [6] relock; reset 0 |
| 1 | WCODE | [5:0] write-clock code; reset 0 |
| 2 | RCODE | [5:0] read-strobe code; reset 16 |
| 3 | STATUS | [0] locked, [1] lock_lost, [2] harmonic, [3] cal_fail, [4] canceller_on, [7:5] band; bits 1 and 2 sticky, cleared by writing 1 |
| 4 | TIMING | [3:0] settle count / 4 (reset 8), [7:4] lock count − 1 (reset 15) |
| 5 | COUNTS | [3:0] reset count / 2 (reset 8) |
| 6 | FLAGS | [0] fb_lost; sticky, cleared by writing 1; reset 0 |

`clk_div` comes from `div8` on a small buffer at the receiver's output, so the logic keeps its clock while a slow band swallows the input clock before tap4 (R19 in `doc/design_review.rst`). The buffer and its dummy delay the receiver's edges into the lead stage by 2.2 ps on line_p and 2.0 ps on line_n, and ref by 2.8 ps, at tt and 800 MHz (development deck on the line bench's circuit, schematic). Two more `div8` in series divide tap8's `tap` output by 64 into `fb_div`, which changes level every 4 `clk_div` cycles while fb runs and enters through a two-flop synchroniser. When `fb_div` stays still for 16 `clk_div` cycles in RESET, SETTLE, DECIDE, LOCKING or TRACK, the logic sets FLAGS.fb_lost and restarts the search from RESET at band 0, whose fastest delay passes every input rate, with the canceller bypassed. From TRACK it goes through STOP, so the output clocks stop two cycles before the line reset, and sets lock_lost. A lock, a harmonic lock and a line that loses a few pulses near its limit keep `fb_div` changing. In DECIDE, `vctl_high` moves to the next faster band even with a good pattern.

A write of CTRL with enable, band_override and relock set leaves IDLE for LOCKING in the written band without resetting the line, so the loop starts from the vctl that was held, for example after the input clock was stopped with CTRL cleared. A relock in a band that cannot hold the period leaves LOCKING on a held window flag or at its timeout of 64 cycles, into the band search. relock without band_override is a plain enable.

## Logic bench

The logic bench (`benches/logic/logic.sh`) runs the Icarus reset test `tests/logic/reset_test.sv` and then `build/bin/logic_bench`, which closes the logic's loops around the event model of `model/loop.hpp` on the hand-made parameter sets in `tests/cases/`. `fit_ss_like.txt` and `fit_ff_like.txt` are made from `fit_tt.txt` by scaling its line delays, pump currents and window levels, and none of the three is a measurement. Their survival periods let a band pass a pulse while its delay is at most 2.3, 1.7 and 1.8 periods, where the survival decks gave 1.87 to 2.00 at tt and 1.91 to 2.14 at ss in band 7 against the line fit's delay (`doc/model_fit.rst`). The tt set's 2.3 keeps band 7 passing 800 MHz at the line reset level, so that `harmonic_start_aborts` still reaches the harmonic pattern.

The reset test resets `dll_ctrl` at power-up with every input at 0, then again from TRACK with CTRL data on the port, `reg_write` held high and the guard and window inputs unknown. After each reset it checks every output bit and `reg_rdata` at all eight addresses for X or Z (`unknown_outputs`) and against the reset values of the register map (`reset_failures`). A write toggle is taken only when the synchroniser first samples it after the third `clk_div` edge that follows `rst_n`, so a level held through reset writes nothing.

Each case prints its name and pass or MISS, with the reasons, on stderr. `failures` is the count of missed cases plus `reset_failures`. On every `clk_div` edge of every case, whether or not fb edges arrive, the bench also checks that:

- `clk_en` is high only while `locked` is high, and `locked` and `cal_fail` are never high together,
- `line_reset` never rises and the band never changes less than two `clk_div` cycles after `clk_en` falls,
- `wgray` and `rgray` change by at most one bit a cycle,
- `locked` rises only with the phase error inside 50 ps and `vctl` inside the control window,
- `locked` falls within 8 `clk_div` cycles once D is more than 14 % away from T.

A lock counts when it holds for 512 input cycles with the mean error of the last 64 inside 50 ps, D within 5 % of T, `cancel_en` as CTRL asks and STATUS agreeing, within 20 µs. The results below come from the logic bench run through `signoff sim signoff/dll.toml logic` on the model with the hand-made sets.

| case | stimulus | result |
|---|---|---|
| cold_start_400mhz, cold_start_600mhz, cold_start_800mhz | reset and CTRL enable, on the typical set at two start phases and on the ss-like and ff-like sets | pass |
| edge_band_drift | typical set at the period that puts the lock point of band 1 between `window.low_v` and `window.margin_low_v`; after the move to band 2, line delay × 1.08 and pump × 0.9, then × 0.93 and × 1.1, in 20 µs legs | pass |
| frequency_step_400_700mhz_ff | ff-like set, locked at 400 MHz, input stepped to 700 MHz | pass |
| clk_en_gated_through_abort | typical set, 800 to 600 MHz while locked in band 1, which cannot hold 1.67 ns | pass |
| harmonic_start_aborts | typical set, 800 MHz, band_override at band 7, whose fastest delay is over 2T | pass |
| no_calibration_200mhz | typical set, period beyond the slowest band; must end in `cal_fail`, never locked | pass |
| no_calibration_1500mhz | typical set, only 2T fits in band 0; must end in `cal_fail`, never locked | pass |
| loss_of_lock_relock | typical set, 800 MHz, line made 20 % faster and held; lock lost, relock in a slower band, lock_lost set | pass |
| held_vctl_relock | typical set, 800 MHz, locked, CTRL cleared and vctl moved 50 mV; a relock at the band it held must lock within 16 `clk_div` cycles with no line reset, and a relock written at band 7 must find its band through the search | pass |
| swallowed_band_override_800mhz_ss | ss-like set, 800 MHz, band_override at band 7, which loses every pulse; must restart at band 0 with the canceller bypassed and fb_lost set, then lock in band 0 to 2, and fb_lost must clear only on a 1 written | pass |
| swallowed_frequency_step_400_800mhz_ss | ss-like set, locked at 400 MHz in band 3 or slower, input stepped to 800 MHz, where the band loses every pulse; the same restart and lock, with lock_lost set | pass |
| registers_and_sticky_bits | reset values, write and read back at all addresses, WCODE 0 to 40 and RCODE 16 to 10 stepping in Gray code, lock_lost and harmonic set, held and cleared only by writing 1, cancel_bypass | pass |

The first run of the bench missed two cases, both in the logic, and `doc/design_failures.rst` has the notes. At 1.5 GHz every DECIDE in band 0 saw a harmonic pattern and aborted to band 0 again, so the search never ended in FAIL; a second wrong reading in band 0 in a row now ends in FAIL. After the step to 700 MHz, LOCKING returned to TRACK in band 7 with `vctl` at 1.74 V, beyond `vctl_high`, because LOCKING did not look at the window; it now counts a sample with a window flag as bad and moves the band when a flag is held for eight cycles, as TRACK does.

## Planted faults

A planted fault is a patch in `tests/faults/` that the `faults` check of `signoff run` applies to a copy of the project. The row it names must pass on the clean copy and fail on the patched one at one of the row's corners at least.

| patch | slip | row | on the patched copy (schematic) |
|---|---|---|---|
| `band_switch_gate.patch` | the switches of the four-unit band capacitors in `delay_stage` take their gate from b1 in place of b2 | `band_overlap_cold` (at least 10 % at ss and −40 °C) | −32.2 % (line bench at ss and −40 °C); −23.2 / −33.4 / −13.1 % at tt / ss / ff in an earlier run |
| `pump_sink_length.patch` | the pump's sink mirror at the minimum length in place of 0.5 µm | `lock_time` (at most 20 µs) | no lock at 400 MHz within 200 µs at ff, and 272 of 272 starts of the sweep fail (model bench) |
| `logic_harmonic_reset.patch` | the sticky harmonic flag loses its asynchronous reset | `logic_reset` (no unknown output) | one unknown output, STATUS bit 2 (reset test) |

The band slip is judged on the one corner of `band_overlap_cold`, so its copy runs the line bench once. On patched copies under `signoff sim`, the line bench with the band slip took about 4 minutes of wall time at ss and −40 °C, and the model bench with the pump slip 4 minutes at ff, each with its decks side by side. The layout fault comes with the drawn pump.

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: the eleven leaf blocks, `delay_line` and the top level `strobe_dll` |
| `rtl/dll_ctrl.sv` | control logic |
| `benches/loop/` | the closed-loop bench of sign-off, its stimulus, estimated wire loads, the recovery bench with its own stimulus and the runner of `make step-cases` |
| `benches/logic/` | the logic bench: its script and the cases around the model |
| `benches/line/`, `benches/interp/`, `benches/pump/` | the line, interpolator and pump benches of sign-off |
| `benches/model/` | the model bench's script, its fit decks, one a leaf block or group, and the fit stage that the loop bench also runs and whose line fit the pump and interp benches run on a short grid (`doc/model_fit.rst`) |
| `benches/crossings/` | the runner of `make crossings` and the script that writes `doc/crossings.rst` |
| `benches/run_ngspice.sh` | the ngspice runner of every bench |
| `benches/cosim/` | the d_cosim wrapper, its build and the harness subcircuit with transistor output drivers |
| `benches/block/` | development decks of the PFD, pump, canceller, window, guard, divider and interpolator code loading |
| `benches/dev/` | the behavioural loop deck |
| `model/` | event model of the loop around the Verilated `dll_ctrl`, its fit file reader, `model_run` and `model_step` |
| `meas/` | measurement code of the benches (edge times, phase error, lock, settling, spacing, INL, ripple, jitter, duty cycle, power, pulse survival, recovery) |
| `tests/` | tests of the measurement code and the model, the logic's review cases and reset test (`tests/logic/`), hand-made parameter sets of the model (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list and, under `signoff/crossings/`, the configuration of the crossings |
| `doc/` | design review table, design failure notes, the model's reference, the model fit notes and the recorded step cases |

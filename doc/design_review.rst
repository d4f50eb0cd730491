Design review
=============

The plan was reviewed before design work began, by reviewers who had only the
requirements and the plan and who worked concrete failing cases through it.
A second round of cases was raised later against the same plan. Each finding
below held for the plan, and the plan was changed to carry its fix. No limit
of the specification was eased.

The last column names the test or run that covers the finding. Where that part
is not built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff and 400 MHz, band 0 tops out near 0.9 ns, below T/2 minus the
       guard window, so early and late alias, coarse reads 000000 and the
       search sets cal_fail at band 0. Elsewhere the loop could lock below
       0.5 V, outside pump compliance, where the per-cycle gain reaches 2 to 5.
     - critical
     - The ``window`` block flags vctl below 0.55 V and above 1.15 V. DECIDE
       reads the coarse thermometer first, steps up a band on a short pattern
       or ``vctl_low``, and counts early and late only with coarse 000111
       inside the window. FAIL needs ``vctl_high`` at band 0.
     - ``window`` and ``dll_ctrl`` are in the closed loop at every corner.
       The logic bench cases ``no_calibration_200mhz`` (no band reaches T)
       and ``no_calibration_1500mhz`` (band 0 holds only 2T) end in
       cal_fail, and the model bench's 272 cold starts from 400 to 800 MHz
       at each corner's fit give no lock failure. The line bench sweeps D
       beyond the window.
   * - R2
     - With a fixed pump current, K_dl of a plain starved stage changes by
       4.75 across the window, so the per-cycle gain a spans about 19 times
       against the 10.3 allowed, and reaches 0.68 at 400 MHz bypassed.
     - major
     - ``replica_bias`` drives the starving devices from a
       resistor-degenerated V-to-I with a floor current, and makes the pump
       current a fixed fraction m of the stage current, so
       a = g_c m T G / C_L depends only on T, g_c and G.
     - The line bench prints K_dl at both window ends of every band, and the
       model bench prints ``bandwidth_ratio``, ``loop_gain_min`` and
       ``loop_gain_max`` over both canceller states at every corner. A fixed
       m did not hold a inside 0.03 to 0.31 (R13, R21).
   * - R3
     - With 0.95 to 3.4 ns at tt, ss (about 1.45 times slower) and ff (0.70)
       do not cover 1.25 to 2.5 ns.
     - critical
     - The typical span is sized to about 0.8 to 3.8 ns with about 1.46 per
       band inside the window. A fourth band bit is allowed.
     - The line bench's ``delay_min_ns``, ``delay_max_ns`` and
       ``band_overlap_pct`` at tt, ss and ff, and ``make crossings`` at
       four crossings (``doc/crossings.rst``). At ss transistors with low R
       and C the least overlap is 7.95 % (``make crossings`` on ``57c342a``),
       not mended yet and listed.
   * - R4
     - tap0 and stage 1 were driven by the receiver and stage 8 by nothing,
       so the tap0 and tap8 buffers differ by 20 to 60 ps and the last
       spacing is 13 to 19 % off.
     - major
     - A leading dummy stage between rx and the line (tap0 at its output) and
       a trailing dummy stage after stage 8, both on the line's bias and band.
     - ``delay_line`` holds both dummies. The line bench's
       ``tap_spacing_error_pct`` at every corner, at five input conditions
       and over 20 mismatch samples, and the loop run's static phase error
       at ref and fb.
   * - R5
     - A 45 degree transfer phase leaves 55 to 90 ps at ss and 800 MHz, so the
       transfer switch couples 1.5 to 17 mV per edge onto C_L and the ripple
       ratio comes out at 2 to 3.
     - critical
     - phi1 runs from 315 to 90 degrees, phi2 90 to 135, phi3 135 to 180 and
       phi4 180 to 315, from taps 7, 2, 3 and 4, with half-size dummy
       switches on the vctl side clocked in antiphase.
     - The pump bench's ``ripple_off_mv``, ``ripple_on_mv``,
       ``ripple_ratio`` and ``charge_gain`` at every corner, met at ss
       since the narrower transfer switch (R14).
   * - R6
     - The code register was clocked on the output's falling edge, so every
       code step moved the falling edge used for DDR capture.
     - major
     - For the pair (k, k+1) the code is registered on tap k+2, 90 degrees
       from both output edges, and the mux swaps only while both candidate
       taps are high.
     - Not met as planned. From tap k+2 the code reaches the steering 280 to
       380 ps later at tt and up to 500 ps at ss, which at 800 MHz lands on
       the falling edge (15.7 ps of falling-edge displacement at tt on the
       interp bench). The interpolator samples on tap k+1, and a separate
       pair unit with cascoded mux pairs makes pair changes move one unit
       directly. The interp bench prints the rising and falling edge
       displacement on step cycles at 800 and 400 MHz, which is 6 to 17 ps
       at tt against the 2 ps wanted, and this stays in
       ``signoff/pending``.
   * - R7
     - The binary code bus crossed into a tap-clocked register unsynchronised,
       so RCODE 31 to 32 captured mid-change could load any code.
     - major
     - ``dll_ctrl`` sends each code in Gray, one bit per step and one step per
       clk_div cycle, and the interpolator decodes after its register.
     - The interp bench launches code steps at eight phases of the period at
       every corner and counts glitches, and the logic bench checks on every
       ``clk_div`` cycle that ``wgray`` and ``rgray`` change by at most one
       bit.
   * - R8
     - Band override started from whatever vctl held, so from vctl near 0 V
       no fb edge released the start gate, and LOCKING had no exit.
     - major
     - Override passes through RESET and SETTLE in the requested band,
       LOCKING times out to RESET, and the sequence counts are programmable.
     - The logic bench case ``harmonic_start_aborts`` overrides to band 7
       from the model's power-up vctl of 0.45 V, where the model's cold
       starts also begin. The loop run now uses the relock bit of CTRL,
       which enters LOCKING from the held vctl on purpose (R22), and
       LOCKING's timeout still returns a relock that cannot lock to the
       search: the logic bench case ``held_vctl_relock`` relocks at band 7
       and locks in its own band through the search. A start from
       vctl = 0 V is not a case of its own.
   * - R9
     - About 1,300 transistors at 300 points a cycle over 400 cycles take 20
       to 40 minutes, against 30 minutes for CI.
     - major
     - A budget of about 1,000 transistors for the loop deck, short
       programmed counts, and the two-run form at any corner whose run would
       pass 30 minutes.
     - The README records the transistor count and each bench's CPU a
       corner. The loop deck holds about 1,270 transistors, over budget and
       listed as ``loop_transistors`` in ``signoff/pending``, and its 470 ns
       relock run took 788 to 897 s of CPU a corner in the clean-clone CI
       run (R22).
   * - R10
     - Pump mismatch of 5 % over a 250 ps reset pulse gives 12.5 ps against a
       10 ps share, and the tap buffers and the PFD, pump and canceller each
       took about twice their power share.
     - minor
     - The static phase error and power budgets were rebalanced.
     - The loop run's static_phase_error_ps and power_mw at tt.
   * - S1
     - At tt and 400 MHz, a band that reaches T only at 0.56 V is accepted,
       so a 1 % faster line after lock pushes vctl below 0.55 V and TRACK
       forces a band change during traffic.
     - major
     - The window has an inner pair of thresholds (0.61 and 1.09 V). A band
       that locks outside the inner pair is left for its neighbour (below
       0.61 V the next slower band, above 1.09 V the next faster one), so the
       chosen band keeps about 4 % of delay margin to either edge, which the
       10 % band overlap allows. After a move one way, a margin never moves
       the band back, so two bands that both lock near an edge cannot
       alternate. TRACK still
       acts only at the outer edges.
     - ``window`` and ``dll_ctrl`` carry the rule, and the Icarus review
       cases (``make logic-cases``) move a lock at either inner threshold and
       check that it is not moved back. The logic bench case
       ``edge_band_drift`` ramps the line delay and pump current after a
       lock between the window and its margin.
   * - S2
     - After a clock change from 400 to 700 MHz at ff, LOCKING times out with
       band 7 kept, whose fastest delay is 1.27 T. The PFD then drives the
       line towards 2 T, DECIDE sees vctl_low and a harmonic pattern together,
       and the first rule taken gives FAIL on a legal clock.
     - major
     - DECIDE tests long and harmonic patterns before vctl_low, and every
       LOCKING timeout restarts at band 0.
     - The Icarus review cases check that a harmonic pattern with
       ``vctl_low`` in band 7 restarts at band 0 without cal_fail, and that a
       LOCKING timeout restarts at band 0. The logic bench case
       ``frequency_step_400_700mhz_ff`` steps the clock while locked.
   * - S3
     - A clock change from 400 to 800 MHz in band 4 aborts to band 0 while
       edges travel in the line, and a pulse of about 270 ps, shorter than a
       third of the period, reaches wck and dqs.
     - major
     - ``dll_ctrl`` drops ``clk_en`` two cycles before any band change or
       line reset and raises it only in TRACK. Each interpolator retimes
       ``clk_en`` and stops and restarts its output at a low level.
     - The Icarus review cases check that ``line_reset`` rises at least two
       cycles after ``clk_en`` falls on leaving TRACK, and the interp block
       deck shows clean stops and restarts at tt. The logic bench case
       ``clk_en_gated_through_abort`` checks the gating around the model. The
       transistor run that counts glitches through an abort and relock is not
       built yet (``glitch_relock_run`` in ``signoff/pending``).
   * - R11
     - ``tap8`` drove the PFD's fb, the guard and the p0 inputs of both
       interpolators, while ``tap0`` drove the PFD's ref, ``div8`` and the
       guard clock. The tap buffer delay was 204.5 ps on tap0 and 226.1 ps on
       tap8 at tt (+21.5 ps) and 241.0 and 269.8 ps at ss (+28.9 ps), about
       three times the 10 ps given to the tap0 to tap8 path.
     - major
     - Each ``tap_buf`` has a pre-driver that feeds three outputs: ``loop``
       (the PFD alone), ``tap`` (guard, canceller, ``div8``) and ``phase``
       (both interpolators). ref and fb are the loop outputs of tap0 and tap8,
       so each carries exactly one PFD input, and ``div8`` moved to tap4. The
       loop figure is read at ref and fb, with the differential figure
       printed beside it.
     - The line bench prints ``buffer_skew_ps``, the ref to fb buffer delay
       difference (-1.4 ps at tt, line bench). The loop bench reads
       ``static_phase_error_ps`` at ref and fb at every corner.
   * - R12
     - The loop's ``locked`` figure paired each tap0 edge with the nearest tap8
       edge one period later, so records with D = 2T + 5 ps or 3T + 5 ps gave
       ``locked = 1``, and the logic's ``locked``, ``cal_fail`` and
       ``cancel_en`` were never read. The bench's log check passed a
       transient aborted by 'Timestep too small'.
     - major
     - ``locked`` is 1 only when, through the last 128 cycles, the error at the
       CMOS taps stays inside 50 ps, tap2 and tap4 sit a quarter and half a
       period after tap0 within a sixteenth of a period, the logic's
       ``locked`` is high, ``cal_fail`` low and ``cancel_en`` high (unless
       bypass was written), and the mean error of the last 32 cycles is within
       2 ps of that of the first 32. Every bench runs ngspice through
       ``benches/run_ngspice.sh``, which fails on an error, an aborted
       transient or a failed measure.
     - ``make test``: records at 2T and 3T with a 5 ps error, a settling
       error, a logic lock that drops once, ``cal_fail`` high and the
       canceller off all give 0, and a record without the logic's flags
       fails. The runner fails on a deck whose measure fails.
   * - R13
     - The per-cycle gain was set for C_L = 1 pF, but vctl carries 1.33 to
       1.46 pF at tt and 1.45 to 1.54 pF at ss while bypassed. So a was about
       0.05 at tt, 0.028 at ss, and about 0.011 at ss with the canceller on.
       The ss loop run drifted from -62.7 to -73.7 ps after the canceller's
       enable and ended before it settled.
     - major
     - The loop capacitor is cut from 1 to 0.6 pF, so vctl carries about
       1.1 pF at tt while bypassed, and the canceller's capacitors and
       switches were resized for its charge gain. The per-cycle gain with the
       canceller on is 0.035 to 0.037 at tt and 0.084 to 0.096 at ff, and
       0.226 bypassed at 400 MHz at ff, inside 0.31. At ss it was 0.010, not
       0.03: the line's delay gain at lock spreads about six times between ss
       and ff, which leaves too little of the allowed spread for the
       canceller's gain. Holding the canceller's phase 1 to the fall of tap7
       raised the ss charge gain from 0.38/0.43 to 0.68/0.56, and the model
       on the ss fit now gives 0.016 at least inside the margins (0.030 at
       tt, 0.053 at ff). The ss loop run still drifts at its end. Not fixed,
       and listed in ``signoff/pending``.
     - The pump bench's ``charge_gain`` at both window ends, the line
       bench's K_dl at both window ends of every band, the model bench's
       ``bandwidth_ratio`` and ``loop_gain_min``, and the loop run at ss.
   * - R14
     - The ripple ratio of 2.0 to 2.3 came from ideal UP and DN sources with a
       10 ps DN lag. In the transistor loop the canceller barely acted: 2.14
       against 2.40 mV at tt, 2.01 against 2.02 mV at ss and 2.40 against
       3.40 mV at ff, with spikes of about 1 mV at the phi4 edges.
     - critical
     - The pump bench measures both canceller states in a closed loop of the
       real receiver, line, PFD, pump, canceller and window. phi4 now comes
       through a pass gate and one inverter, phi4b through two inverters, a
       weak cross-coupled pair aligns their crossings within about 5 ps, and
       slow final drivers spread the dummies' charge exchange. The ratio is
       met at tt and ff. At ss only the pfets of the transfer switch and its
       dummy conduct near 1 V, and their turn-on points differ. With the
       transfer pfet narrowed from 10 to 6 um and its dummy from 5 to 3 um
       the ratio is 0.147, 0.413 and 0.291 at tt, ss and ff (pump bench at
       each corner, schematic), met at every corner, with charge gains of
       0.53 and 0.52 at the top of the window at ss and ff.
     - The pump bench's ``ripple_off_mv``, ``ripple_on_mv`` and
       ``ripple_ratio`` at every corner in sign-off.
   * - R15
     - Run to 1200 ns, the ss loop settled at -77.7 ps with the canceller on
       and -44.8 ps bypassed: about 33 ps from the canceller's enable, 29 ps
       of tap buffer skew and 16 ps from the PFD and pump, against shares of
       10, 10 and 15 ps.
     - critical
     - The tap buffer skew share is removed by R11 (ref and fb within 2 ps
       of each other at every corner, line bench). The pump and canceller
       shares are measured apart by the pump bench in both canceller states.
       The pump share is still 16 ps at tt and 28 ps at ff against 15 ps, and
       the canceller's enable still costs 18 ps at ss against 10 ps. Both are
       listed in ``signoff/pending``.
     - The pump bench's ``static_offset_off_ps`` and
       ``static_offset_on_ps``, and the loop run's ``static_phase_error_ps``
       at every corner.
   * - R16
     - At tt and 800 MHz with 200 mV on each side at 0.75 V common mode, the
       loop ended with the differential error at -102.9 ps while the logic
       reported lock, because stage0 followed the receiver's weak output.
       With the CMOS lock figure of R12 the same run reads tap2 30.8 degrees
       off its place and gives ``locked = 0``.
     - critical
     - The receiver is a complementary n and p input pair whose output
       common mode is held at the trip point of an inverter replica by a slow
       common-mode loop, followed by cross-coupled regeneration, so it gives
       full complementary edges from 0.6 to 0.9 V common mode and 200 to
       400 mV on each side. A lead dummy stage before stage0 gives tap0 the
       edge shape of the later taps. Every bench now drives 0.75 V with
       200 mV on each side.
     - The line bench measures the tap spacing at the bench input and at the
       four corners of the input range at every corner. The loop run at
       0.75 V with 200 mV reads the static error at ref and fb and checks
       that tap2 and tap4 sit in their places. The cold crossing is covered
       under R20.
   * - R17
     - With the kit's mismatch models at tt, the worst tap spacing error was
       10.3 to 19.7 % over six seeds, against -1.5 % without mismatch and the
       8 % limit, dominated by the tap buffer's small input inverter.
     - critical
     - The tap buffer's input inverter has twice the length and an nfet twice
       as wide, which with a weaker stage latch brings the worst of 20
       mismatch samples at tt from 20.6 to 15.1 % in a development harness at
       0.9 V common mode. Four times the sensing area gives about 6 % but
       slows the fastest band so far that the delay range at ss fails. In
       the last full sign-off run the worst of the 20 samples was 8.05 %, one
       sample over, and the best 3.41 %. With the receiver of R20 the same
       seeds give 3.20 to 13.49 %, six over (line bench, ``signoff sim`` at
       tt, schematic). The receiver's own mismatch moves no sample by more
       than 0.14 points. Its added devices change the draws of every line
       device after it, and removing the mismatch of either the stages or the
       tap buffers roughly halves the worst sample. Decks with one group's
       mismatch removed then showed the stages' minimum-size cross-coupled
       latch to hold the largest share. Its devices at 0.3 um with a wider
       tap pre-driver gave 10.61 % worst with one sample over (line bench,
       ``signoff sim`` at tt with 20 samples, schematic), but slowed the
       fastest band at ss until the loop there no longer locked at 800 MHz,
       so the latch is back at minimum size. With the wider pre-driver and
       the in_n dummy as a gate load alone the sign-off run gives 11.73 %,
       five over. Not fixed after three recorded attempts, and listed in
       ``signoff/pending``.
     - The row ``tap_spacing`` draws 20 mismatch samples of the line bench
       in sign-off.
   * - R18
     - Each interpolator's mux loads a phase output with 66 to 146 fF by
       code, and a phase output moves about 1.3 ps per fF, so the taps that
       the interpolators mix move with the codes. INL is 3.28, 3.44 and
       2.96 steps at tt, ss and ff, against 1.04 on ideal taps.
     - critical
     - Every phase output carries a load that no code changes.
     - Every tap drives the gates of two fixed pairs (as itself against tap
       k+4 and as the complement of tap k+4) and one clocked inverter of the
       sampling mux, and the even, odd and pair-unit tails are steered to
       the pairs' tails in the current domain. The interp bench gives INL
       0.540, 0.598 and 0.583 steps and DNL 0.475, 0.448 and 0.583 at tt, ss
       and ff; ``dqs`` moves at most 0.75, 2.01 and 0.50 ps when the write
       code alone crosses each tap pair; between both codes at 0 and both at
       16 no phase output moves more than 0.34, 0.61 and 0.28 ps
       (clean-clone ``.ci/run`` of ``942fbba``, schematic). The row ``interp_dnl`` holds DNL to 1 step.
   * - R19
     - At 800 MHz a slow band (band 7 at ss and tt, band 4 above its lock
       point at ss) passes no edge to tap4 or fb, so ``clk_div`` stops and
       ``dll_ctrl`` freezes with STATUS unchanged.
     - major
     - ``div8`` runs from a small buffer on the receiver's output. Two
       ``div8`` in series divide tap8's ``tap`` output by 64 into ``fb_div``,
       and ``dll_ctrl`` restarts at band 0 with the canceller bypassed and
       FLAGS.fb_lost set when ``fb_div`` stays still for 16 ``clk_div``
       cycles in an active state. The model loses every pulse launched while
       D exceeds a survival ratio of the period, fitted per band at 0.55 and
       1.15 V by a deck that chirps the input period.
     - The row ``clock_recovery`` (recovery bench at ss, a band override to 7
       at 800 MHz on the closed transistor loop, 1 with the restart 160 ns
       after band 7 and 70 fb edges after it in the clean-clone ``.ci/run``
       of ``942fbba``, schematic), the
       logic bench cases ``swallowed_band_override_800mhz_ss`` and
       ``swallowed_frequency_step_400_800mhz_ss``, the logic's review cases
       and the model tests.
   * - R20
     - At ss, -40 C and 1.71 V the receiver does not toggle, so the line
       bench sees no edge at ref in any band.
     - critical
     - The n pair takes its gates from a resistor divider that lifts each
       input to about 0.9 to 1.1 V, with a 100 fF MIM capacitor across the
       input leg. The p pair and the common-mode error amplifier use
       low-threshold devices, the n tail is a resistor, and the middle latch
       is under half the strength of the 1.5 to 1 inverters that drive it.
       The receiver toggles rail to rail in all 336 crossings of a
       development deck of it alone (five process corners and ss and ff with
       opposite passives, -40 and 105 C, 1.71 and 1.89 V, 0.6 to 0.9 V common
       mode, 200 and 400 mV, 400 and 800 MHz, schematic).
     - The rows ``band_overlap_cold`` and ``tap_spacing_cold``, at 13.36 %
       and 2.10 % (line bench, ``signoff sim`` at ss, crossing
       ``ss_temp_-40``, schematic). The line bench gives 26.70 % and 1.16 %
       at tt, 12.38 % and 0.92 % at ss and 44.07 % and 1.45 % at ff for the
       same two figures (schematic).
   * - R21
     - With the canceller on, the per-cycle gain at ss is 0.016 against
       0.03, so the ss loop run is still drifting at its end.
     - critical
     - Fifteen identical pump units in ``replica_bias``, switched by ``b1``,
       ``b2`` and the canceller's own copy of its retimed enable
       (``cancel_on_b``), so bands 0 and 1 run 10 units bypassed and 15 on,
       bands 2 and 3 run 6 and 10, and bands 4 to 7 run 5 and 7. Each pump
       reference carries the cascode of the output it feeds, which keeps the
       UP and DN currents within 4 % of each other over the window at every
       corner, band and state. On the model bench a is 0.0383 to 0.0879 at
       ss, 0.0459 to 0.176 at tt and 0.0759 to 0.304 at ff (schematic). The
       loop runs lock at every corner with static errors of 12.7 ps at ss,
       1.8 ps at tt and 15.4 ps at ff (schematic).
     - The model bench's ``loop_gain_min`` and ``bandwidth_ratio`` at every
       corner and the loop runs at ss, tt and ff.
   * - R22
     - The loop deck took 2282 to 2458 s of CPU a corner and the interp bench
       3743 s at ff, and CI took 96.7 minutes on 8 cores.
     - major
     - Short decks side by side, the two-run form where a corner still needs
       it, and faults on short benches. The loop deck starts near lock:
       vctl, the pump node and the
       canceller's capacitors start by initial condition where the line fit
       puts the band's delay a tenth of a period late, and a new CTRL bit,
       relock, takes ``dll_ctrl`` from IDLE straight to LOCKING in the
       written band without a line reset, so the run lasts 470 ns in place of
       600 ns. The fit decks of a corner first ran once for the model, pump,
       interp and loop benches together, through a cache, which R25 removed:
       each bench now runs its own. The interp searches start from the line fit's band and lock
       point, and the sweep steps every six cycles in four decks. The band
       slip is judged at ss and −40 °C alone. In the clean-clone
       ``.ci/run`` of ``feece37`` the loop's transistor deck took 788 to
       897 s of CPU a corner and the interp bench 860 to 1191 s, no deck
       passed 30 minutes, and the whole run took 33.7 minutes on 8 cores and
       191 core-minutes, against 200 (31.5 minutes and 189 core-minutes for
       ``33ce7ad``). The two-run form is not needed at any corner. With
       each bench's own fit decks the clean-clone runs of ``2c115ed`` and
       ``490f338`` took 236 and 277 core-minutes (37.2 and 44.9 minutes on 8
       cores), the same loop deck taking a third more CPU in the second; the
       pump loop now stops at 350 ns, and the cuts tried are in
       ``doc/design_failures.rst`` (run cost attempts). With the line's
       operating point given to its decks as nodesets and every deck waiting
       for a free core, the run of ``e3a85b1`` took 236 core-minutes again
       (37.6 minutes on 8 cores). The budget stays open as ``ci_budget``.
     - The clean-clone ``.ci/run`` with its times in the README, the logic
       bench case ``held_vctl_relock`` and the loop runs at tt, ss and ff.
   * - R23
     - The line bench read its range and overlap between a fixed 0.55 and
       1.15 V, while the window's flags move with the supply.
     - minor
     - The line bench runs the window deck at its corner and reads range,
       overlap and K_dl between the levels at which the flags assert.
     - Line bench at every corner: ss reads 1.199 to 4.677 ns and 12.37 %
       overlap (7.83 % between the margins).
   * - R24
     - ``strobe_dll`` brings out only ``wck`` and ``dqs``, not the eight taps.
     - major
     - Every ``tap_buf`` has a ``tap`` driver and two equal clock drivers,
       all of them loaded. Tap0's give ``tap_out0`` and ref, those of taps 1
       to 7 a phase and ``tap_out1`` to ``tap_out7`` (the drivers that were
       left open), and tap8's phase 0 of the interpolators and fb. Every
       bench loads each tap output like ``wck`` and ``dqs``, and the line
       bench reads the spacing between the tap outputs, the eighth step
       ending on ``tap_out0`` one cycle later.
     - Line bench ``tap_spacing_error_pct`` at the tap outputs, 1.48, 1.53
       and 1.52 % at tt, ss and ff without mismatch and 12.04 % in the worst
       of 20 mismatch samples, 6 of them over 8 % (clean-clone ``.ci/run`` of
       ``942fbba``, schematic). The loop bench's power includes the tap
       outputs, 8.562 mW at tt in the same run.
   * - R25
     - The model, pump, interp and loop benches of a corner took the fit
       records of whichever ran first from ``build/fit_cache``, so the model
       bench ran no ngspice of its own in the clean-clone run, and a changed
       kit or simulator would have reused old records.
     - major
     - Each bench runs the fit decks that it reads in its own run folder,
       and the cache is removed. The pump and interp benches need only a
       band and its lock point, so their line fit runs on five vctl points
       that span the window in place of the model's seven.
     - The model bench's own ngspice CPU at every corner, 361 to 438 s in
       the clean-clone ``.ci/run`` of ``53e3f11``, and the pump, interp and
       loop benches at each corner, which find their band by a scan of every
       band at 0.85 V and the short grid of the two bands that bracket the
       period there, with the same band and lock point as the whole fit at
       ff. No bench reads a record of another. The CI run takes 264
       core-minutes, over the budget of 200 (``ci_budget`` in
       ``signoff/pending``).
   * - R26
     - The settling comparison measured the relock's start transient: the
       relock starts at D = 1.1 T, beyond the start gate's pairing range, the
       first DN pulse lasts about 0.9 T, and the pump gain changes when
       ``cancel_en`` rises in mid-settling. At tt the model ends 40.7 ps off
       and prints no figure, and at ff the enable step decides the 76.6 %.
     - major
     - Settle in TRACK with the canceller state fixed, step the input period
       by 1.5 % each way, and compare the decay of the error on transistors
       with the model started from the transistors' state at the step. The
       relock stays as a robustness case for the model's PFD.
     - The loop bench's period step at 470 ns (+1.5 %, canceller on) and
       ``model_settle_error_pct`` against the model given the same step:
       69.44 % at tt, 1.85 % at ss and 72.22 % at ff (``signoff sim`` at
       each corner, schematic), so ``dll:spec:model_agreement`` stays in
       ``signoff/pending``. The g++ test with half the model's gain fails
       the 20 % as it should (``tests/meas_test.cpp``). With the loop's
       delays in the model and the model started from the transistors' lock
       point, the clean-clone ``.ci/run`` of ``53e3f11`` gives 36.11, 42.59
       and 5.55 %. ``make step-cases`` records the -1.5 % step and the
       bypassed state at every corner (``doc/step_cases.rst``), and the
       model tests replay the relock start from D = 1.1 T, where the model
       locks and its first pump pulse is DN, as on transistors.
   * - R27
     - At ss, -40 C and 1.71 V the canceller raises the ripple (ratio 1.107,
       pump bench there): phi4 ends after ref and phi1 opens late, so the pump
       pulse begins while the transfer switch is still on, and the transfer
       pfet has little overdrive near 1.08 V with its nfet off.
     - major
     - phi4 and its complement from one node through matched drivers, the
       transfer nfet and its dummy on ``nfet_01v8_lvt`` with dummies sized
       from the measured charge split, and phase 4 over and phase 1 closed
       before the PFD pulse there.
     - The canceller hangs C1 to C3 on the pump node while on and ends phase 4 on
       all of them through low-threshold switches, with phi4 and phi4b from
       one node crossing within 3.3 ps (canceller block deck).
       ``ripple_ratio_cold`` reads 0.224 at ss, -40 C and 1.71 V (3.50 mV
       bypassed, 0.78 mV on) with a one-cycle charge gain of 0.75 and 0.70
       at the window's ends there (clean-clone ``.ci/run`` of ``942fbba``,
       schematic), and ``make crossings`` gives ripple ratios of 0.14 to
       0.29 at all four crossings. Phase 4 ends 79 ps after the period start at ss in the
       block deck, 20.6 ps before its stand-in pump pulse
       (``canceller_phase_gaps`` in ``signoff/pending``).
   * - R28
     - The loop draws 8.69 mW at tt against 8 mW, and the tap buffers draw
       3.10 mW against their 0.9 mW share, about 1.4 mW of it into the
       interpolators' code-dependent inputs. The pump reference carries about
       2.1 times the pump current.
     - major
     - Smaller phase drivers once every interpolator input is a fixed stage
       (R18), the trailing dummy loaded only as stage 8 needs, and the pump
       reference at a fraction of the pump current by repeated mirror units.
     - The pump references carry a quarter of the pump current, from four-unit pump
       mirrors. The open ``loop`` drivers of taps 1 to 7 now
       drive tap outputs (R24), and every interpolator input is a fixed
       stage (R18), which takes about as much off the phase drivers as the
       tap outputs add. Loop bench ``power_mw`` at tt is 8.562 mW with the
       tap outputs loaded (clean-clone ``.ci/run`` of ``942fbba``,
       schematic), so ``dll:spec:power`` stays in ``signoff/pending``. The
       phase drivers are not made smaller yet.
   * - R29
     - A +1.5 % step of the input period on a copy of the tt loop deck (band
       1, 800 MHz, canceller on, a = 0.17) overshoots by 36 % and settles
       within 10 % only after 36 cycles. The loop carries about three cycles
       of pure delay and a 3.5 ns lag from vctl to the stages' bias, and with
       them a step overshoots by 8.7 % at a = 0.10 and 78 % at a = 0.30,
       while the model's largest a is 0.284 at ff.
     - critical
     - Keep a between 0.03 and the bound that the measured delays set, in
       both canceller states at every corner, band and frequency: a faster
       bias path, pump units that follow K_dl across the band's window and
       narrower bands. The model carries the lag, fitted at the corner from
       a 50 mV vctl step deck (``lag_fit.sp``), and its bandwidth and
       overshoot come from a simulated step of the input period.
     - The model bench's ``step_overshoot_max_pct`` is at most 0.97 % and
       ``bandwidth_ratio`` 0.030, 0.015 and 0.048 at tt, ss and ff, with the
       settled a between 0.064 and 0.137 at tt, 0.047 and 0.084 at ss and
       0.096 and 0.190 at ff. The loop bench's period step overshoots by
       0.03, 0.08 and 0.36 % on transistors (clean-clone ``.ci/run`` of
       ``328b3b8``, schematic), so ``step_overshoot``,
       ``step_overshoot_sweep`` and ``loop_bandwidth`` are met.
   * - R30
     - The canceller hands each packet to vctl over four to five cycles, and
       the model drops all but the first share. A copy of the vctl fit deck
       at tt (vctl 0.85 V, fb 20 ps late in cycle 8) run on to 14 T settles
       3 % above the bypassed step in shares of about
       1 : 0.31 : 0.12 : 0.06 : 0.03 per phi4, so the charge is delayed, not
       lost. The fit stops after one transfer, so ``charge_gain`` reads a
       40 % loss, the five extra pump units for the canceller were sized to
       make it up, and the model loses 35 % of every correction at tt (its a
       of 0.169 is the first transfer against a settled 0.26). In a
       reduced-order loop the tail alone raises the overshoot from 6.0 to
       27.5 %. With the canceller bypassed the tt period step overshoots by
       0.07 % and settles within 10 % in 20.3 ns, against 35 % and 45.7 ns
       with it on.
     - critical
     - The canceller delivers at least 90 % of each packet by the end of the
       phi4 that follows its pulse at every corner and window end, with the
       pump node taking part in the transfer and ``n13`` settled within phi4
       at ss, together with the timing of R27. Its pump units are sized from
       the settled gain. The fit runs to kick + 6.5 periods and writes the
       first and the settled step, and the model carries the residue on the
       pump node and ``n13`` with fitted sharing and reports a as the
       settled gain.
     - The canceller ends phase 4 with the pump node, C1 to C3 and vctl at one
       voltage, so no charge waits for a later cycle apart from what the
       switches leave unsettled. The model bench's first share is 0.93 and
       0.88 at the low end with five and fifteen units at tt and 0.73 and
       0.88 at the high end, 0.89 and 0.84, 0.59 and 0.60 at ss, and 0.88 to
       0.96 at ff (clean-clone ``.ci/run`` of ``328b3b8``, schematic), under
       the 0.90 aimed at near the top (``canceller_first_share`` in
       ``signoff/pending``, with three further designs in
       ``doc/design_failures.rst``). The pump has no extra units with the
       canceller on. The model part is as before: the canceller deck runs
       through six transfers with five and fifteen units and the model keeps
       the residue from transfer to transfer (``tests/model_fit_test.cpp``,
       ``tests/model_test.cpp``).
   * - R31
     - The lag fit hides the bias path's dead time. Its one-pole fit at tt
       gives 5.28, 2.90 and 2.36 ns, but the free amplitude is 1.21 to 1.33
       times the delay's real move (83.7 against 63.0 ps at 0.825 V) and is
       then dropped, so the model starts the exponential at the step. The
       first edge after the step still has 76 % of its move ahead of it,
       against 56 % in the model. Held to the real move, the records fit as
       dead time plus lag (1.50 + 4.45 ns at 0.625 V, 0.75 + 2.90 ns at
       0.825 V and 0.55 + 2.40 ns at 1.025 V), and after a 10 mV step vbn
       and vbp follow as two poles in cascade (about 1.5 and 2.3 ns).
     - major
     - Fit two cascaded lags, or dead time and lag, with the amplitude held
       to the delay's mean move, and give the model's bias two state
       variables.
     - Each stepped run of the lag deck has a run held at its lower level beside
       it, and the fit returns two lags in cascade, with the model's bias in
       two state variables (``tests/model_fit_test.cpp``). With the faster
       bias path of R32 they are 0.99 and 0.99 ns at 0.625 V at tt, 1.07 and
       1.07 ns at ss and 0.90 and 0.90 ns at ff (clean-clone ``.ci/run`` of
       ``328b3b8``, schematic). ``model_settle_error_pct`` is 0.00 % at tt
       and ff and 31.43 % at ss (``dll:spec:model_agreement`` in
       ``signoff/pending``).
   * - R32
     - With the present bias path and canceller, no a of 0.03 or more keeps
       the loop first order. In a reduced-order loop built from the measured
       pieces, a +1.5 % period step at 800 MHz overshoots by 0, 0, 4.1, 11.0
       and 21.9 % at a first-transfer a of 0.03, 0.05, 0.07, 0.09 and 0.12
       with the tail and the bias at 0.825 V, and by 0, 4.0, 13.6, 23.6 and
       38.1 % at 0.625 V. Without the tail and with a bias path of 0.3 ns
       dead time and 1.0 ns lag it stays at 0 % up to a = 0.12 and reaches
       8.0 % at 0.28. The window for a is therefore 0.03 to 0.05 at tt and
       narrower at ss (lag 6.71 ns at 0.625 V), while the model's a spans
       0.040 to 0.284.
     - critical
     - Remove the canceller's tail (R30) and make the bias path about three
       times faster, aiming at 0.3 ns dead time and 1 ns lag at the window's
       low end at ss, with the vbn diode and mirror at half a stage and the
       vbp replica at a full stage (about 0.2 to 0.3 mW, which a pump
       reference at a quarter of I_cp pays back, R28). Pump units follow
       K_dl across the window, so that a stays between 0.03 and 0.2 at every
       corner, band and frequency.
     - The vbn diode is three units fed by a one-to-three mirror with the floor
       drawn through it, and the replica is a whole stage side, which gives
       two lags of about 1.07 ns at the window's low end at ss in place of
       2.8 ns, slower than the 0.3 ns and 1 ns aimed at, but the model's
       sweep then overshoots by at most 0.97 %. Band groups on all three
       band bits and a gain shaper that raises the pump current toward the
       window's top hold the settled a between 0.047 and 0.190 at every
       corner, band and frequency inside the margins, and the loop capacitor
       is four plates (clean-clone ``.ci/run`` of ``328b3b8``, schematic).
       No fourth band bit was needed.
   * - R33
     - From ``sky130_fd_sc_hd__buf_2`` code drivers, no code bit loads at ss,
       −40 °C, 1.71 V, and bits 3 to 5 not at ff.
     - critical
     - Input inverters, clocked keepers, and a pulse NAND driving one
       inverter.
     - Rows ``interp_monotonic``, ``interp_inl_cold``,
       ``interp_monotonic_cold``.

Design failures
===============

Figures come from the block decks under ``benches/block`` on the schematic
unless a note says otherwise.

Pump charge at zero phase error
-------------------------------

The first pump delivered +4.6 fC a cycle at zero skew at tt (+6.4 fC at ss),
because the shared switch nodes moved as each steering pair changed over. Each
pair now crosses near the rail that turns it on, and its second switch is
delayed by a rail-gated pass gate. The charge is +0.96 fC at tt, +2.54 fC at ss
and -0.61 fC at ff, and the ss figure (about 30 ps of offset) stays open.

Reset pulse out of range
------------------------

The PFD's reset pulse reached 277 ps at ss with the wider precharge stacks and
94 to 111 ps at ff with the uneven drivers. Upsized reset and delay gates and a
0.4 um channel in the delay stage hold it at 128 to 242 ps over the three
corners.

Start gate losing the first ref edge
------------------------------------

The hold latch fell only about 100 ps before the first ref edge, too late for
the precharge stack to charge, so the first comparison was lost. The stack is
now 3 um wide and the hold pull-down 2 um. An edge within about 100 ps of the
end of a reset is still lost at ss.

Pump mirror out of saturation
-----------------------------

The first nfet mirror drain sat at 0.15 to 0.34 V, which gave up to 15 %
mismatch between UP and DN. A cascode on two stacked wide diodes holds it near
0.42 V. At ss with 150 uA the mismatch still reaches -5.6 % at 1.15 V, because
the pfet mirror needs about 0.55 V of the 0.56 V left.

Canceller polarity of the pedestal join
---------------------------------------

C1 and C2 joined with opposite polarity cannot remove a net pedestal charge,
since a floating C2 holds none and a C2 on vss cannot be flipped without
driving a plate below ground. C2 samples ``in`` during phi2 and joins C1 and C3
with the same polarity.

Canceller switch wells
----------------------

Switch pfets with their wells on vdd barely conducted near 1.1 V (charge gain
0.26 to 0.44), and wells on a switch terminal coupled the gate swings into vctl
(4.9 to 6.4 mV of ripple). The wells stay on vdd and the transfer switch was
widened.

Canceller transfer doublets
---------------------------

phi4 and its antiphase dummy drive came from gates about 80 ps apart and left a
doublet of about 3 mV on vctl at every transfer. Both now come from two
inverters in a row, which leaves 1 to 1.5 mV.

Canceller phase generator against the pump pulse
------------------------------------------------

With the pump pulse 10 ps after tap0, phi4 ended at about 0 degrees, inside the
pulse. A real PFD's pulse starts about 60 ps after tap0 and clears it, but the
margin is thin.

Canceller gap at the fast corner
--------------------------------

A tap2 inverter at l = 1 um widened the phi1 to phi2 gap but shrank phi2
(156 ps at 800 MHz) to a runt. With l = 0.7 um the gap at ff is 23 ps against
the 30 ps wanted.

Window comparator chatter
-------------------------

Each window output toggled two to six extra times after a crossing, because
switch charge reached the reference node at once while the hysteresis step came
slowly through the resistor string. Hysteresis inside the comparator is the
likely fix. TRACK acts only on a flag held for 8 cycles.

Combinational loop in the lock monitor
--------------------------------------

The first TRACK bad-sample window was summed from its own next value. It is now
computed from the registered history and the current sample.

Stale band on leaving TRACK
---------------------------

An exit from TRACK to FAIL could load an old band into the stop register, which
now takes the current band on every exit from TRACK.

Register write taken through reset
----------------------------------

A ``reg_write`` held high through reset was taken as a toggle, because the
two-stage ``write_ready`` allowed toggles while the synchroniser still showed
its reset 0 (``tests/logic/reset_test.sv`` read CTRL back as 0x3F).
``write_ready`` now has three stages, and the loop bench's writes moved to 50,
95 and 140 ns.

Harmonic restart without end
----------------------------

At 1.5 GHz only 2T fits in the line, so every DECIDE in band 0 aborted to
band 0 again and ``cal_fail`` never came (logic bench, case
``no_calibration_1500mhz``). A second wrong reading in band 0 in a row now ends
in FAIL.

Lock taken outside the control window
-------------------------------------

After a step from 400 to 700 MHz (logic bench, case
``frequency_step_400_700mhz_ff``) LOCKING returned to TRACK in band 7 with vctl
at 1.74 V, because it counted only the guard's samples. LOCKING now treats the
window flags as TRACK does.

Behavioural deck, node names in measures
----------------------------------------

A ``meas`` result named like a node (``i_cp``) resolved to the node's waveform
and printed a wrong gain. The measures have names of their own.

Behavioural deck, parameter expansion
-------------------------------------

ngspice expands ``{1 - line_hold}`` inside a B-source without parentheses,
which drove vctl to about 500 V. The expression is written
``(1 - {line_hold})``.

Guard keeper resistor
---------------------

A kit xhigh_po resistor used as a flop keeper let the DC solution settle at 33
to 56 V, because its voltage coefficient collapsed its resistance inside a
feedback loop. Kit resistors in the guard now sit only in series delay paths
that carry no DC current.

Guard delay window too wide
---------------------------

Inverter delays loaded by MIM gave early and late windows over 300 ps. A poly
resistor into a small MIM gave 71 to 146 ps (early) and 89 to 109 ps (late), so
the early window has under 5 ps of margin at ss and ff.

Guard early flag on a late edge
-------------------------------

Wider pfets in the early master slowed its response to a falling fb past 500 ps
at ss, so early read 1 for fb up to 200 ps late. Wider nfets in that master
fixed it.

Control-language comparison writing a file
------------------------------------------

In an ngspice ``.control`` block, ``let b = x > y`` is taken as output
redirection and writes a file. The decks use ``gt`` and ``lt``.

Receiver swing above the inverter threshold
-------------------------------------------

The receiver pair with plain resistor loads swung from 1.0 to 1.73 V, above the
threshold of the starved inverters, so no clock reached the line. Each load is
now a divider (5.8 kOhm to vdd, 13 kOhm to vss).

Line three and a half times too slow
------------------------------------

The first line gave 2.7 ns in band 0, because pfet_01v8 carries only about
70 uA/um with l = 0.3 um. The starvers were widened to 5 um (n) and 15 um (p)
and the reference current raised.

Floor current tied to the pfet threshold
----------------------------------------

A floor resistor on the pfet diode node made the floor current follow the pfet
threshold and pushed the V-to-I nfet into triode. It now runs from vdd to vbn.

Pump current ratio low
----------------------

The nfet pump reference units sat in triode with their drains near 0.45 V,
which gave m = 0.30. They are now pfets on vbp feeding the pump_bn diode.

First tap step short
--------------------

The receiver's outputs switched 26 ps apart and made the first tap step 8 to
10 % short. Balanced output inverters bring the step to -1.5 % of T/8.

Slow vbp
--------

A quarter-size replica half-stage let vbp settle in 3.5 ns (a pole near
45 MHz). A full-size replica with the reference at one third moves the pole to
110 to 160 MHz.

Interpolator sampling deadlock at power-up
------------------------------------------

The operating point left the dynamic code latches of ``interp`` at mid-rail,
and no sampling pulse ever fired. The block deck sets them with ``.ic``, and a
defined start for the latches stays open.

Interpolator sampling pulse
---------------------------

The sampling pulse's delay inverter (l = 1 um) could not recover within half a
period, and a pulse of about 50 ps wrote the latches only partly. With
l = 0.3 um and a stronger NAND the pulse is about 70 ps at tt.

Interpolator code change on the falling edge
--------------------------------------------

Registered on tap k+2, the code reached the weights 275 ps after the sampling
tap, at the start of the output's falling edge. The first cut samples on tap
k+1, and a register path fast enough for tap k+2 stays open.

Interpolator duty cycle
-----------------------

The 180-degree partner of each tap came from an inverter, which gave a duty
cycle of 46 % at tt. Low-threshold complement inverters bring the error to
2.8 % at tt, 5.8 % at ss and 3.0 % at ff.

Band search walking away from a lock near the top of the window
---------------------------------------------------------------

DECIDE treated a lock above the inner high threshold as an unsettled band and
stepped to a slower band, which cannot reach T. A lock above 1.09 V now moves
once to the next faster band and one below 0.61 V to the next slower.

Loop run time step
------------------

With d_cosim in the deck, ngspice lowers the truncation tolerance of the whole
circuit to 1, and the first 20 ns took two minutes. The run sets ``xtrtol=7``
and uses KLU and a 10 ps step ceiling, which brings the 600 ns run to about
30 minutes of CPU.

Static phase error sign
-----------------------

The signed mean of tap8 − tap0 − T met a 50 ps bound by sign alone when fb was
early. The row now reads the magnitude, and the signed value is
``static_phase_offset_ps``.

Receiver common mode at 0.6 V input
-----------------------------------

A self-biased complementary pair moved its output common mode from 0.80 to
1.10 V as the input fell from 0.9 to 0.6 V, and the inverters after it latched.
An error amplifier driving both tails now holds the outputs' mean at the trip
point of an inverter replica.

Receiver common-mode loop oscillation
-------------------------------------

The first common-mode loop (about 10 uA, 128 fF on ``cmfb``) oscillated near
270 MHz. A minimum-size amplifier at about 1 uA and 290 fF settle it without
overshoot within about 20 ns.

Receiver skew from unequal edges
--------------------------------

A cross-coupled pair at half the drivers' strength left line_p and line_n 9 to
22 ps apart at ss. Full-strength cross-coupling at the middle nodes brought it
under 2.5 ps, and a 4.2 um output pfet against a 2 um nfet removed 6 to 10 ps
at tt and ff.

First tap spacing behind a fast receiver
----------------------------------------

With fast receiver edges, stage0's output edge was about 233 ps against about
252 ps for the later stages, so the first spacing was 3.0 to 3.6 % short of
D/8. A dummy stage ahead of stage0 gave -0.06 % at tt (development deck of rx
and the line) and is now in ``delay_line``.

Receiver at ss and -40 C
------------------------

At ss, -40 C and 1.71 V the receiver pair swung only 0.62 to 1.17 V and the
line bench had no edge at ref. A divider that lifts the n pair's gates, a
100 fF MIM across the input leg and low-threshold p devices give 13.36 % band
overlap and 2.10 % spacing (``signoff sim`` at ss, crossing ``ss_temp_-40``,
schematic).

Receiver middle latch as strong as its drivers
----------------------------------------------

A middle latch as strong as its drive inverters held its state in 28 of 336
crossings of a development deck of the receiver, because the pair swings the
inverter inputs by only 0.2 to 0.4 V about the trip point. A latch at
0.63/0.42 um toggles in all 336.

Tap spacing with mismatch
-------------------------

The tap buffer's input inverter senses a slow starved edge, so its threshold
offset becomes time. Twice the length and an nfet twice as wide took the worst
of 20 samples at tt from 20.6 to 15.1 %, still over the specification's 8 %.

Tap spacing samples after the receiver's change
-----------------------------------------------

With the receiver for the cold crossing, the 20 samples at tt gave 3.20 to
13.49 % against 3.41 to 8.05 % before (``signoff sim`` at tt, run
``/tmp/rxmc/tt1``, schematic), because the kit draws mismatch in netlist order
and the added receiver devices redraw every line device. The receiver's own
mismatch moves the worst step by 0.14 points at most, so the receiver is
unchanged.

Line bench measuring before the line settled
--------------------------------------------

The first line bench searched vctl on the third input edge while the delay
still drifted by about 2 %, which left a 9 % error on the first tap step. The
search now uses the sixth edge.

Interpolator loads moving ref and fb
------------------------------------

The interpolator's code-dependent mux load reached ref and fb through the tap
buffer's slow node (4.3 ps of skew). A pre-driver isolates that node and the
PFD takes ref and fb from outputs of their own, which leaves 2 ps or less at
every corner.

Band overlap at ss
------------------

One band step (about 1.28) exceeded the window's delay ratio at ss, which left
6.7 to 7.7 % overlap. Smaller band capacitors give a step of about 1.2 and
12.8 % at 0.9 V common mode.

Window comparator hysteresis from a cross-coupled load
------------------------------------------------------

A cross-coupled load moved its output over about 40 mV instead of snapping.
With a mirror load each flag releases 14 to 20 mV inside its reference, with
two edges per crossing under 3 mV of 800 MHz ripple at every corner.

Window thresholds follow the supply
-----------------------------------

The references are taps of a poly string across vdd, within 0.6 mV of 0.55,
0.61, 1.09 and 1.15 V scaled to 1.8 V, but off by -28 to -58 mV at 1.71 V and
+27 to +59 mV at 1.89 V. The pump's compliance moves the same way, and the
allowed devices hold no bandgap element.

Guard aperture measured with every tap moving
---------------------------------------------

Moving all taps together coupled the data inputs into the shared clock lines,
so a flop needed a tap 36.6 ps before ref against 31.2 ps in the thermometer.
The aperture is measured with tap3 moved alone.

Guard windows from poly and MIM
-------------------------------

res_xhigh_po and a small MIM both scale with the corner like gate delays, so
the early window spread from 72 to 173 ps. With gate area as the capacitance
and the early flop clocked after refi, the windows are 92 to 127 ps over the
three corners.

Guard clock pfet width
----------------------

Master pfets widened from 0.6 to 0.7 um moved the falling-data aperture later
(12.6 to 26.1 ps at tt) through the heavier load on refi. The clock pfet is
0.42 um with a 0.7 um data pfet.

res_xhigh_po in the loop operating point
----------------------------------------

Dynamic gmin stepping of the loop deck overflowed in the voltage coefficient of
res_xhigh_po or found a singular matrix at refb. The window and guard use
res_high_po.

Code latch not written
----------------------

With weak keepers on the code latches the code never changed, because pulse_b
reached only 0.34 V. A stronger NAND gives a full pulse of about 230 ps at tt,
306 ps at ss and 177 ps at ff.

Interpolator power-up
---------------------

Without .ic the interpolator gave no output at codes 2, 4 and 6 and a wrong
phase at code 5 in 18 power-ups. Weak keepers and latches held open while en is
low give 18 correct power-ups without .ic.

Sampling on tap k+2
-------------------

From tap k+2 the code reaches the steering 280 to 380 ps later at tt, on the
falling edge at 800 MHz (15.7 ps of displacement). The interpolator samples on
the later tap of the pair, and displacement is still 6 to 17 ps at tt against
the 2 ps wanted.

Skewed code drivers
-------------------

Code drivers that make before they break moved one falling edge by 51 ps at tt.
The balanced drivers were restored.

Canceller transfer doublets, second pass
----------------------------------------

Spikes of about 1 mV stayed at both phi4 edges, and the ripple was 2.22 mV on
against 2.06 mV bypassed at tt (pump bench). phi4 now comes through a pass gate
and one inverter and phi4b through two inverters, and a weak cross-coupled pair
pulls the crossings within about 5 ps.

Threshold timing of the transfer dummies at ss
----------------------------------------------

At ss near 1 V only the pfets conduct, and the dummy's channel turns at a
different time from the switch's, so each phi4 edge leaves a hump of about
1.2 mV. A dummy driver matched to its switch's turn-on voltage is the next
step.

Charge gain at the top of the window
------------------------------------

The one-cycle charge gain was 0.165 at 1.14 V at tt, because 67 um^2 capacitors
settled slowly through a 4 um transfer pfet. Capacitors of 25 um^2 and wider
pfets give 0.58 to 0.78 at tt.

Pump node charge left after phase 1
-----------------------------------

At ss the DN pulse outlasts phase 1 by up to 150 ps and leaves its tail on the
pump node, which holds the one-cycle gain to 0.39 to 0.43. A wider phase 2
switch lets C2 take part of the tail, and the gain at ss stays under 0.5 and is
open.

Bypass switch and the bypassed ripple
-------------------------------------

The bypassed ripple at tt was 2.20, 1.47 and 0.79 mV with switches of 4/8, 2/4
and 1/2 um, because the switch resistance filters the pump's doublet. The
switch stays at 4/8 um.

Stronger DN pull-down in the PFD
--------------------------------

A DN pull-down doubled to 1.5 um moved the bypassed offset at tt from +13 to
+5 ps but raised the ripple with the canceller on from 0.81 to 1.13 mV, and was
not kept.

Pump bench start
----------------

Some vctl presets left an operating point from which the first time step failed
under KLU (ss at 1.01 V, tt at 0.94 V). The pump bench's loop deck uses the
default solver.

Loop gain spread over corners
-----------------------------

The per-cycle gain at 800 MHz was 0.048 to 0.057 at tt and 0.023 at ss
bypassed, against 0.226 at 400 MHz at ff (pump bench and a held-vctl line deck,
schematic). The line's delay gain spreads about 6 times between ss and ff, so
the spread of the V-to-I gain must come down before the canceller's gain can
close R13.

Loop gain at ss with the canceller on
-------------------------------------

The per-cycle gain with the canceller on was about 0.010 at ss against 0.03. It
is the bypassed gain (0.023) times the charge gain (0.38 to 0.43). The attempts
below used the decks of the pump bench on the schematic.

*Phase 1 held to the fall of tap7.* Phase 1 closed before the UP and DN pulses
ended at ss and now ends at the fall of tap7, after both. The charge gain at ss
rose from 0.38 / 0.43 to 0.68 / 0.56 (low / high vctl), and the change was
kept, although the sign-off run's ripple ratio of 0.323 at ff misses the
stretch of 0.33.

*One more pump unit (m times 7/6).* A seventh unit dropped the charge gain at
ff to 0.83 / 0.49, under the 0.5 that the canceller must hold. It was not kept.

*Phase 2 removed.* The charge gain at ss rose by only 2 to 3 %, while the
ripple ratio at ss became worse (0.706). It was not kept.

*Pump units switched by band and canceller state (lock_corners, attempt 1).*
Fifteen units in ``replica_bias`` raised the smallest gain inside the margins
to 0.0315, 0.0417 and 0.0666 at ss, tt and ff (model bench), but the ss static
offset moved to -21.6 / -35.3 ps (bypassed / on, pump bench) and the ss loop
ended in cal_fail. It was not kept in that form.

*Cascoded pump references (lock_corners, attempt 2).* Each reference carried
the cascode of its output, and the loops locked with static errors of 1.8, 12.8
and 15.4 ps at tt, ss and ff (loop runs, schematic). The largest gain at ff,
0.3105 (model bench), was over the 0.31 that the bandwidth allows.

*Five fixed units (lock_corners, attempt 3).* Bands 4 to 7 run 5 units bypassed
and 7 on, and the model bench gave a from 0.0759 to 0.304 at ff. The loops
locked at every corner with 7.59, 8.81 and 9.86 mW at ss, tt and ff (loop runs,
schematic), and the ss ripple ratio, the ss settling and the power at tt stay
open in ``signoff/pending``.

Pump references holding each other off
--------------------------------------

With cascoded references, the sink cascode bias and ``pump_bp`` each drew their
current through the other, so both could rest off (charge gain -2.83 at ss). A
long pfet now feeds the cascode bias 0.9 to 1.9 uA.

Interp bench time step
----------------------

At 25 steps a cycle the interp bench's edges scattered by up to 12 ps at
400 MHz, which read as displacement. At 100 steps a cycle the displacement at
tt fell from 9.9 / 15.1 to 1.6 / 2.3 ps.

Pump bench start from the line fit
----------------------------------

A start 30 mV above the line fit's lock point began the pump bench at 0.90 V at
tt, because the fit's lock point (0.869 V) lies 19 mV above where the pump loop
settles (``signoff sim signoff/dll.toml pump --corner tt``, schematic). The
start is now 70 mV above it.

Loop deck step ceiling
----------------------

A 20 ps step ceiling cut the loop deck at tt to 675 s of CPU but moved the
static phase error from 2.60 to 4.39 ps (loop bench at tt, schematic). The
ceiling stays at 10 ps.

Model settling against the transistor loop
------------------------------------------

*Attempt 1 of row model_agreement.* On the loop runs from a line reset of the
earlier sign-off (schematic), the model settled 17.4, 79.4 and 27.7 % away from
the transistors at tt, ss and ff, because it lacked the line's lag, the long
first DN pulse, the pump's partial charge and the lift of vctl at the release
of ``line_reset``. A model with all four gave 7.0, 89.2 and 4.7 % but a
``bandwidth_ratio`` of 0.078 at ff against the specification's 0.05, and it was
not taken into the design.

*Attempt 2 of row model_agreement.* From the relock start the model's PFD at tt
drove vctl to ground, and ss and ff gave 27.4 and 77.8 % (loop benches at tt,
ss and ff, schematic). The likely cause is the line's lag, which on transistors
puts the next ``fb`` edge inside the PFD's reset of 173 ps.

Relock start from the operating point
-------------------------------------

A relock start that set only vctl let the canceller join the pump node to vctl,
which rose by 58, 232 and 72 mV at tt, ss and ff (loop bench, schematic). The
pump node and the canceller capacitors now start at vctl too, and vctl holds
within 2 mV until ``arm`` rises.

Ripple ratio at ss
------------------

*Attempt 1 of row ripple_ratio at ss.* The humps at each phi4 edge made the
ratio 0.611 against 0.5. A transfer pfet narrowed from 10 to 6 um and its dummy
from 5 to 3 um give 0.147, 0.413 and 0.291 at tt, ss and ff (``signoff sim``
pump bench at each corner, schematic), and the threefold stretch (0.333) is
still missed at ss.

Power attempts
--------------

The row asks for at most 8 mW at tt, and the sign-off run of ``33ce7ad`` gave
8.693 mW. Each figure comes from the loop bench at tt
(``signoff sim signoff/dll.toml loop --corner tt``, schematic).

*Attempt 1 of row power.* Pump references at a sixth of the pump current, from
stacks of five unit pfets, drew 8.228 mW. The slower bias settled the run only
87.7 ns after ``arm``, and the clean-clone ``.ci/run`` of ``507dc1e`` took
294 core-minutes, so it was taken out.

*Attempt 2 of row power.* Stage9 drives only copies of the tap buffer's input
inverter and its dummy, and on top of attempt 1 the loop drew 8.127 mW. It is
kept on the earlier pump references.

*Attempt 3 of row power.* A ``pump_bp`` branch at a third of the pump current
settled the run only 84.0 ns after ``arm`` at 8.181 mW. It was not kept.

Attempts 1 and 2 together gave 8.112 mW at tt in the clean-clone ``.ci/run`` of
``507dc1e``, and the row stays in ``signoff/pending``.

Tap spacing attempts
--------------------

Decks with one group's mismatch removed put the largest share of the worst step
in the minimum-size stage latch (development decks, tt, schematic).

*Attempt 1 of row tap_spacing.* A second sensing input on the in_n dummy gave a
worst sample of 14.04 %, 5 of 20 over 8 % (line bench, ``signoff sim`` at tt
with 20 samples, schematic). It was not kept.

*Attempt 2 of row tap_spacing.* Stage latch devices lengthened from 0.15 to
0.3 um gave 10.97 %, 2 of 20 over (line bench, ``signoff sim`` at tt with 20
samples, schematic). The fastest band at ss slowed to 1.239 ns and the loop at
ss did not lock (clean-clone ``.ci/run`` of ``507dc1e``), so it was taken out.

*Attempt 3 of row tap_spacing.* On top of attempt 2, a pre-driver twice as wide
gave 10.61 %, 1 of 20 over (line bench, ``signoff sim`` at tt with 20 samples,
schematic). It is kept without attempt 2, and the row stays in
``signoff/pending``.

Bias lag fit at ss
------------------

At ss the bias still drifted from the start when the lag deck stepped vctl, so
the delay's move read under 2 ps and the model bench stopped (clean-clone
``.ci/run`` of ``bae7a07``, schematic). Read from the edges after the step
alone, the fit gives 6.7, 4.1 and 3.4 ns at 0.625, 0.825 and 1.025 V at ss.

Relock comparison taken out of the loop bench
---------------------------------------------

The settling comparison of the relock start measured the start transient (R26),
so the period step replaced it.

*Attempt 3 of row model_agreement.* The input period steps by +1.5 % at 470 ns
after 128 cycles in lock, and the model is given the same step. The comparison
gives 69.44, 1.85 and 72.22 % at tt, ss and ff (``signoff sim`` at each corner,
schematic), and at tt and ff the transistors overshoot by 35 and 49 % against
5.8 and 7.2 % in the model (R29).

Bias lag against a held run
---------------------------

One lag with a free amplitude overstated the delay's move by 21 to 33 % and hid
the bias path's dead time (R31). The fit now takes two lags in cascade, each
step read against a run held at the lower level to remove the start-up drift,
with edges paired by count because ``ref`` moves 15 ps with a 50 mV step.

Canceller fit step ceiling
--------------------------

The canceller deck at a 10 ps step ceiling took 109 s of CPU at tt in place of
161 s, but moved the settled gain by up to 7 % (0.904 to 0.839 at the window's
low end), so the deck keeps its 5 ps ceiling.

Model with the loop's own delays
--------------------------------

*Attempt 4 of row model_agreement.* The model keeps the canceller's residue from
cycle to cycle (first-transfer and settled gains from a canceller deck run
through six transfers) and the bias behind two lags. At tt the model
overshoots by 29.4 % against 35.1 % on transistors, and settles in 24.1 ns
against 45.67 ns, 47.22 % apart (``signoff sim`` loop bench at tt on the tree
of ``79154e4``, schematic).

*Attempt 5 of row model_agreement.* On transistors vctl moves late in phase 4
and the first step after the period step is 62 % of the model's. The model now
passes each packet at the end of phase 4, takes its gains also from a
fifteen-unit canceller table, and reads the line on a monotone cubic. It gave
38.9, 38.9 and 30.6 % at tt, ss and ff (``signoff sim`` loop runs, schematic);
fitted to a gain, delay and lag, the transistors still show about one cycle
more lag at tt and a lower gain at ss (0.040 against 0.055).

*Attempt 6 of row model_agreement.* The model now starts from the transistors'
lock point: its period step scales the band's delay until the model settles at
the vctl that ``loop_measure`` reads over the figure window. The comparison
gives 36.11, 42.59 and 5.55 % at tt, ss and ff, with the model overshooting by
21.67, 0 and 54.71 % against 35.12, 0.57 and 48.63 % (loop bench in the
clean-clone ``.ci/run`` of ``53e3f11``, schematic). Bypassed and with the
period stepped down, the model settles within 3.7 to 10.7 % of the transistors
except the step down at ss, 33.3 % (``doc/step_cases.rst``). The row stays in
``signoff/pending`` with these figures.

Run cost attempts
-----------------

The clean-clone ``.ci/run`` of ``2c115ed`` took 236 core-minutes against the
budget of 200. The cuts below were tried on copies of its decks at tt, then
together in the clean-clone ``.ci/run`` of ``490f338``.

1. Step ceilings. A 20 ps ceiling took the loop deck from 890 s to 388 s of CPU
   but moved the static phase error from -0.83 to -4.30 ps, so the loop and
   pump decks keep 10 ps. The interpolator at 25 ps took 586 and 575 s at ff in
   place of 322 and 302 s in the sign-off run, and it went back to a hundred
   steps a cycle.
2. Shorter runs. The pump loop read at 350 ns moved the ripple ratio by at most
   0.0006 and now stops there (sign-off run of ``490f338``). The loop deck
   keeps 470 ns, because at 410 ns ``locked`` fell to 0.
3. Fewer search runs. A search stop of 8e-4 of a period read 1.61 % in place of
   1.07 % at ss in the sign-off run of ``490f338``, so every search stops
   within 2e-4 again. A first step at 1.1 ns/V cut the samples' searches from
   4.1 to 3.8 runs on average
   (``signoff sim signoff/dll.toml line --corner tt``).
4. The machine's load. The loop deck at tt took 1,195 s of CPU in the sign-off
   run of ``490f338`` against 890 s in that of ``2c115ed`` for the same 51,174
   time points, so the CPU that a deck reports moved by a third.
5. Operating points. The line's decks fell back to gmin stepping at about 1,500
   to 4,400 Newton iterations. With the line's operating point solved once per
   bench run and given as nodesets, the line bench at tt took 2,159 s in place
   of 2,853 s (``signoff sim`` at tt, schematic).
6. Runs beyond the cores. Every deck now waits for a free core. With this and
   item 5 the clean-clone ``.ci/run`` of ``e3a85b1`` took 236 core-minutes, as
   much as that of ``2c115ed``. The CPU that a deck reports moves by up to a
   sixth from run to run, about as much as these cuts save.
7. Device bypass. ``.option bypass=1`` in the loop deck cut its CPU at tt from
   1,314 to 1,142 s, but ``locked`` fell to 0 at tt and the step overshoot rose
   from 0.13 to 2.65 % at tt and from 0.24 to 2.52 % at ff (loop bench at tt,
   ss and ff on a copy of ``57c342a``, schematic), so every device is still
   evaluated at every step.

Bias path speed
---------------

The bias lagged vctl by two poles of about 2.8 ns at the window's low end.
A diode of half a stage (2.5/0.3 um) fell into another width bin and cut the
stage current by 10 to 17 % at tt, and a larger floor into the diode left the
mirror starved on the v-to-i's 1.7 uA (2.1 + 2.1 ns at ss). The fix is three
units of the old diode on a one-to-three mirror with the floor drawn through
it, and a replica of a whole stage side: 1.07 + 1.07 ns at ss (model bench lag
fit, clean-clone .ci/run of 328b3b8). At ss, -40 C
and 1.71 V the floor copy passes 10 % less than its diode, so band 0 is 6 %
slower at 0.55 V (line bench there, overlap 19.1 %).

Canceller within one cycle
--------------------------

The pump node and C2 kept charge after phase 4, which reached vctl in later
cycles (R30). C1 to C3 now hang on the pump node while the canceller is on,
and every node meets vctl through its own switch in phase 4. Larger units,
wider switches or dummies raised the ripple from the dummies' humps at the
phase 4 edges to 3 to 10 mV with the pump idle, and a resistor before vctl
did not help. At the top of the window at ss the pump loses headroom on the
small stack, which caps the first share near 0.6 and the gain near 0.45.

Pump gain shaper
----------------

The first shaper's 0.5/1 um pair and 2/0.5 um copies ran out of drain voltage,
and the pump current rose only from 0.93 to 1.07 of the unshaped one across
the window at tt. Wider copies and an 8/0.5 um pair steer the tail fully.

Canceller within one cycle, second pass
---------------------------------------

Three further designs (3.5 um units, 6 um pump switches, transfer pfets four
times as wide, drivers that cross low, narrower transfer nfets) brought the
first share at ss to 0.81 to 0.88 and the charge gain to 0.66 or more, but
raised the ripple ratio to 0.46 to 0.65, because the wide pfet turns off early
in the phi4b edge while its dummy turns on late in the phi4 edge. None was
kept.

Logic clock
-----------

*Divider on tap4.* At ss in band 7 at 800 MHz no edge reached tap4, so
``clk_div`` stopped and ``dll_ctrl`` froze (R19). Tap0 also lost pulses below
about 1.2 ns there (survival deck, development run, schematic). ``div8`` now
runs from a buffer on the receiver's output.

*DECIDE on vctl_high.* With the survival limit in the model, a step from 400
to 700 MHz at the ff-like set ended in ``cal_fail``: a band that lost pulses
held vctl above the window with a good pattern and no late flag, and DECIDE
stepped to the slower band. DECIDE now steps to the faster band on
``vctl_high``.

*Rules checked on fb edges.* The logic bench checked its rules after each
``fb`` edge, so none was checked while fb was lost. They are now checked on
every ``clk_div`` edge.

*Survival chirp from a long first cycle.* The first edge after a rest, or out
of the operating point, crosses a starved stage late and lost a pulse that a
running clock passed. The chirp now starts with a 2.5 ns high pulse followed
by plain cycles.

Interpolator fixed input load
-----------------------------

*Wide sampling path.* Clocked inverters as wide as the old sampling mux
raised both interpolators to 2.13 mW against 1.46 mW (development deck at tt,
schematic). The sampling path was cut to minimum size.

*Inputs beside the output.* With the enable devices at the rails, an idle
clocked inverter left its input device's channel floating, so tap 0 moved
2.7 ps between codes 0 and 16. The inputs are at the rails again, which holds
every phase output within 0.2 ps.

*Smaller comparator and reference.* Two comparator units and half a reference
unit gave 1.790 mW at tt, but the read-strobe duty-cycle error rose to 3.98 %
at tt and 8.44 % at ss and ``dqs`` moved up to 4.59 ps on write steps (interp
bench on a copy of ``2878776``, schematic). It was not kept, and the kept
design draws 1.890 mW at tt (``interp_power`` in ``signoff/pending``).

Interpolator code latches from standard cells
---------------------------------------------

From ``sky130_fd_sc_hd__buf_2`` cells, bits 3 to 5 did not load at ff and no bit
loaded at ss and −40 °C (interp bench on ``5cac80d``), because each pass gate
fought its keeper through the cell and the overloaded pulse NAND left pulse_b
0.3 V above ground. An input inverter per code line now writes the store node,
the keeper is clocked off in the pulse and the NAND drives one inverter
(``benches/block/interp_code.sp``: every bit loads down to 1.55 V at ss, −40 °C).

Loop bench in CI
----------------

The CI run of ``f855078`` gave no loop bench figure at any corner, and the
cause was not seen: the same code passed on clean clones here. The bench
runner read a deck's status by pid, which bash forgets once its own later fork
reuses the pid, and started decks with no regard to memory. Each deck now
writes its status to a file and waits for 2 GB free, and ``.ci/run`` prints
every failure that no pending row carries.

Design failures
===============

Each note gives what failed during design, its cause and the fix. Figures
come from the block decks under ``benches/block`` on the schematic, unless a
note says otherwise.

Pump charge at zero phase error
-------------------------------

The first pump delivered +4.6 fC a cycle at zero skew at tt (+6.4 fC at ss),
which against a net-charge slope of about 80 uA would leave fb about 55 ps
early. During each reset overlap the UP side gave 19.9 fC and the DN side
15.6 fC, because the shared switch nodes moved as each steering pair changed
over. Matching the switch timing alone made it worse (+5.3 fC). The fix
drives each pair so that it crosses near the rail that turns it on (uneven
pull-up and pull-down in the PFD's output drivers) and delays the second
switch of each pair by a rail-gated pass gate. The zero-skew charge is now
+0.96 fC at tt, +2.54 fC at ss and -0.61 fC at ff. The ss figure is about
30 ps of offset and stays open.

Reset pulse out of range
------------------------

The PFD's reset pulse reached 277 ps at ss once the precharge stacks were
widened, and later fell to 94 to 111 ps at ff with the uneven output drivers.
The reset gate and delay inverters were upsized, and the delay stage was
given a 0.4 um channel, which holds the pulse at 128 to 242 ps over the three
corners.

Start gate losing the first ref edge
------------------------------------

The hold latch that keeps the UP flop cleared after arm rises fell only about
100 ps before the first ref edge, and the precharge stack could not charge in
time, so the first comparison was lost. The stack was widened to 3 um and the
hold pull-down to 2 um. An edge that arrives within about 100 ps of the end
of a reset is still lost at ss.

Pump mirror out of saturation
-----------------------------

The first nfet mirror drain sat at 0.15 to 0.34 V, giving up to 15 % mismatch
between the UP and DN currents. A cascode biased by two stacked wide diodes
now holds that node near 0.42 V across corners. At ss with 150 uA the
mismatch still reaches -5.6 % at 1.15 V, because the pfet mirror needs about
0.55 V of the 0.56 V left.

Canceller polarity of the pedestal join
---------------------------------------

Joining C1 and C2 with opposite polarity cannot remove a net pedestal charge.
A floating C2 holds no net charge, and a C2 referenced to vss cannot be
flipped without driving a plate below ground. C2 samples ``in`` during phi2
and joins C1 and C3 with the same polarity instead.

Canceller switch wells
----------------------

Switch pfets with their wells on vdd barely conducted near 1.1 V, which gave
a charge gain of 0.26 to 0.44. Tying the wells to a switch terminal restored
conduction but coupled the gate swings into vctl through the gate-to-well
capacitance (4.9 to 6.4 mV of ripple). The wells were put back on vdd and the
transfer switch widened.

Canceller transfer doublets
---------------------------

phi4 and its antiphase dummy drive came from different gates about 80 ps
apart, so every transfer left a doublet of about 3 mV on vctl. Both are now
taken from two inverters in a row, which reduces the doublets to 1 to 1.5 mV
but does not remove them. With the canceller on, the ripple is about twice
the bypassed ripple at every corner, and the ripple row stays open.

Canceller phase generator against the pump pulse
------------------------------------------------

With the pump pulse 10 ps after tap0, the phase generator's delay pushed the
end of phi4 to about 0 degrees, into the pulse. A real PFD's pulse starts
about 60 ps after tap0, which clears it, but the margin is thin.

Canceller gap at the fast corner
--------------------------------

Slowing the tap2 inverter (l = 1 um) to widen the phi1 to phi2 gap shrank
phi2, which is only 156 ps at 800 MHz, to a runt. The inverter uses
l = 0.7 um, and the gap at ff is 23 ps against the 30 ps wanted.

Window comparator chatter
-------------------------

Each window output toggles two to six extra times within 10 to 40 ns of a
crossing. Charge kicked in by the reference-tap switches reaches the
reference node at once, while the hysteresis step arrives slowly through the
resistor string (about 38 kOhm into 100 fF). Reference capacitors reduced it
but did not remove it. Hysteresis inside the comparator is the likely fix,
and the chatter stays open. The logic samples the flags through synchronisers,
and TRACK acts only on a flag held for 8 cycles.

Combinational loop in the lock monitor
--------------------------------------

The first TRACK bad-sample window was summed from its own next value, which
also depended on the next state. The window is now computed from the
registered history and the current sample.

Stale band on leaving TRACK
---------------------------

An exit from TRACK to FAIL could load an old band into the stop register.
The stop band is now loaded with the current band on every exit from TRACK.

Register write taken through reset
----------------------------------

A ``reg_write`` held high through reset was taken as a toggle and wrote
whatever sat on the register port. For one cycle after the internal reset
was released the synchroniser still showed its reset 0, and the two-stage
``write_ready`` already allowed toggles, so ``write_last`` loaded that 0 and
the first synchronised 1 looked like a toggle. The Icarus reset test
(``tests/logic/reset_test.sv``) found it: with CTRL data on the port and
``reg_write`` high through reset, the logic left IDLE and CTRL read back
0x3F. ``write_ready`` now has three stages, so ``write_last`` holds a
synchronised level before a toggle is looked for. A toggle must now be
first sampled after the third ``clk_div`` edge that follows ``rst_n``, and
the loop bench's writes moved one ``clk_div`` cycle later (50, 95 and
140 ns).

Harmonic restart without end
----------------------------

At 1.5 GHz only 2T fits in the line, since the fastest delay of band 0 is
longer than a period. Every DECIDE in band 0 read a long or harmonic pattern
and aborted to band 0 again, so ``cal_fail`` never came (logic bench, case
``no_calibration_1500mhz``, model on the hand-made typical set). A wrong
reading in band 0 is now remembered, and a second one in a row ends in FAIL.
An abort from a higher band still restarts the search at band 0 once.

Lock taken outside the control window
-------------------------------------

After a step from 400 to 700 MHz (logic bench, case
``frequency_step_400_700mhz_ff``, hand-made ff-like set) the loop dropped
from TRACK to LOCKING, and LOCKING went back to TRACK in band 7 with vctl at
1.74 V, far beyond ``vctl_high``, because LOCKING counted only the guard's
samples. That lock fell again eight cycles later, and the lasting one came
3.75 us after the step. LOCKING now counts a sample with ``vctl_low`` or
``vctl_high`` as bad, and either flag held for eight cycles moves the band
through RESET as in TRACK.

Behavioural deck, node names in measures
----------------------------------------

In the behavioural loop deck, a ``meas`` result named like a node (``i_cp``)
resolved to the node's waveform and printed a wrong per-cycle gain. The
measures have names of their own.

Behavioural deck, parameter expansion
-------------------------------------

Inside a B-source, ngspice expands ``{1 - line_hold}`` without parentheses,
which drove vctl to about 500 V in the hold run. The expression is written
``(1 - {line_hold})``.

Guard keeper resistor
---------------------

A kit xhigh_po resistor used as a flop keeper let the DC solution settle at
33 to 56 V with current flowing back into the supply. The resistor's voltage
coefficient let its resistance collapse at high voltage inside a feedback
loop. The keepers were removed, and kit resistors in the guard now sit only
in series delay paths that carry no DC current.

Guard delay window too wide
---------------------------

The first MIM-loaded inverter delays gave early and late windows over 300 ps,
with the spread set by gate delay and the master's setup. The window is now a
poly resistor into a small MIM, whose temperature coefficient works against
its corner shift, and early is taken from a single inverter. The windows are
71 to 146 ps (early) and 89 to 109 ps (late) over the three corners, so the
early window has under 5 ps of margin at ss and ff and stays open.

Guard early flag on a late edge
-------------------------------

Widening the early master's pfets to raise its threshold slowed its response
to a falling fb past 500 ps at ss, so early read 1 for fb up to 200 ps late.
Wider nfets in that master fixed it.

Control-language comparison writing a file
------------------------------------------

In an ngspice ``.control`` block, ``let b = x > y`` is taken as output
redirection, so it wrote a file and gave wrong bits. The decks use ``gt`` and
``lt``.

Receiver swing above the inverter threshold
-------------------------------------------

The receiver pair with plain resistor loads swung from 1.0 to 1.73 V, above
the threshold of the starved inverters, so no clock reached the line. Each
load is now a divider (5.8 kOhm to vdd, 13 kOhm to vss), which centres the
swing near 0.85 V.

Line three and a half times too slow
------------------------------------

The first line gave 2.7 ns in band 0, because pfet_01v8 carries only about
70 uA/um at full gate drive with l = 0.3 um. The starving devices were
widened to 5 um (n) and 15 um (p) and the reference current raised.

Floor current tied to the pfet threshold
----------------------------------------

A floor resistor on the pfet diode node made the floor current follow the
pfet threshold and pushed the V-to-I nfet into triode. The floor resistor now
runs from vdd to vbn, and the reference pfet is 16/0.5.

Pump current ratio low
----------------------

The pump reference units were nfets on vbn feeding the pump_bp diode, and sat
in triode with their drains near 0.45 V, which gave m = 0.30. They are now
pfets on vbp feeding the pump_bn diode, mirrored 1:1 to pump_bp.

First tap step short
--------------------

The receiver's two outputs switched 26 ps apart, which skewed stage0 and made
the first tap step 8 to 10 % short. Output inverters sized n 0.8 um and
p 0.84 um balance them, and the step is now -1.5 % of T/8.

Slow vbp
--------

A quarter-size replica half-stage drove the 20 wide pfet starving gates, and
vbp settled in 3.5 ns (a pole near 45 MHz, close to the loop bandwidth). A
full-size replica with the reference at one third moves the pole to 110 to
160 MHz over the corners.

Interpolator sampling deadlock at power-up
------------------------------------------

The operating point left the dynamic code latches of ``interp`` at mid-rail,
which mixed the sampling taps so that no sampling pulse ever fired. The
block deck sets the latch nodes with ``.ic``. In the closed loop the latches
came out of the operating point in a working state, but a power-up state that
stops the sampling is not excluded, so the latches need a defined start (a
reset or static storage). This stays open.

Interpolator sampling pulse
---------------------------

The delay inverter of the sampling pulse (0.42 um pfet, l = 1 um) could not
recover within half a period, so only one pulse fired. It is w = 1/0.42 um
with l = 0.3 um. A pulse of about 50 ps then wrote the latches only partly,
and codes settled up to 80 degrees late. A stronger NAND and a pulse of about
70 ps at tt fixed it.

Interpolator code change on the falling edge
--------------------------------------------

With the code registered on tap k+2, the 275 ps from the sampling tap to the
new weights (about 80 degrees at 800 MHz) landed code changes on the start of
the output's falling transition. The first cut samples on tap k+1, which puts
the change near 125 degrees at 800 MHz but near 85 degrees at 400 MHz and
150 degrees at ss. A register path fast enough for tap k+2 stays open.

Interpolator duty cycle
-----------------------

The 180-degree partner of each selected tap came from an inverter, so one
input of each pair lagged the other and the duty cycle was 46 % at tt. Low
threshold complement inverters bring the error to 2.8 % at tt, 5.8 % at ss
and 3.0 % at ff in the block deck. Matched muxes from the opposite taps
would remove the lag and stay open.

Band search walking away from a lock near the top of the window
---------------------------------------------------------------

The first DECIDE treated a lock with vctl above the inner high threshold like
an unsettled band: it retried SETTLE four times and then stepped to the next
slower band, which cannot reach T, so the search would cycle between two
bands. A lock above 1.09 V now moves once to the next faster band, a lock
below 0.61 V to the next slower one, and a margin never moves the band back.

Loop run time step
------------------

With d_cosim in the deck, ngspice lowers the truncation tolerance of the
whole circuit to 1, and the first 20 ns of the loop run took two minutes. The
run sets ``xtrtol=7``, uses KLU and a 10 ps step ceiling, which brings the
600 ns run to about 30 minutes of CPU.

Static phase error sign
-----------------------

The loop bench first printed the signed mean of tap8 − tap0 − T as the static
phase error, which a bound of 50 ps meets by sign alone when fb is early. The
row's figure is now the magnitude, and the signed value is printed apart as
``static_phase_offset_ps``.

Receiver common mode at 0.6 V input
-----------------------------------

A complementary pair with tails self-biased from its own outputs moved its
output common mode from 0.80 to 1.10 V as the input common mode fell from
0.9 to 0.6 V at tt. At 0.6 V with 200 mV the inverters after it latched and
line_n stayed high. A second complementary stage moved the error to 0.5 V
and left a duty-cycle error of 9.4 %. The receiver now holds the mean of the
pair outputs at the trip point of an inverter replica through an error
amplifier that drives both tails.

Receiver common-mode loop oscillation
-------------------------------------

The first common-mode loop, with an error amplifier at about 10 uA and
128 fF on ``cmfb``, oscillated near 270 MHz and moved the common mode between
0.79 and 1.0 V from cycle to cycle. A minimum-size amplifier at about 1 uA,
a small mirror and 290 fF make the loop settle without overshoot within
about 20 ns of the clock's start.

Receiver skew from unequal edges
--------------------------------

With a cross-coupled pair at half the strength of its drivers, line_p and
line_n were 9 to 22 ps apart at ss, because the pair's rising and falling
outputs are not alike. Cross-coupling as strong as the drivers at the middle
nodes, and at half strength at the outputs, brought it under 2.5 ps. A
constant 6 to 10 ps remained at tt and ff from outputs crossing below
mid-supply, and a 4.2 um output pfet against a 2 um nfet removed it.

First tap spacing behind a fast receiver
----------------------------------------

With rail-to-rail receiver edges of 40 to 80 ps, stage0's output edge was
about 233 ps against about 252 ps for the later stages, so the first spacing
was 3.0 to 3.6 % short of D/8 while the others stayed inside -1.5 to +1.9 %
(development deck of rx and the line, 800 MHz, five input conditions).
Slower receiver edges traded this for skew or failed across corners. A lead
dummy stage before stage0 gave -0.06 % at tt in the same deck and is now in
``delay_line``.

Receiver at ss and -40 C
------------------------

At ss, -40 C and 1.71 V, the complementary pair and the error amplifier's
tail, which is biased from the trip voltage, are nearly off. The common mode
sits 64 mV high, the pair swings only 0.62 to 1.17 V and the middle inverters
never switch, so the line bench had no edge at ref in any band. The n pair
now takes its gates from a resistor divider that lifts each input to about
0.9 to 1.1 V, with a 100 fF MIM capacitor across the input leg to pass the
edges. The p pair and the error amplifier use low-threshold devices, and the
n tail is a resistor. The line bench at ss and -40 C gives 13.36 % band
overlap and 2.10 % spacing (``signoff sim`` at ss, crossing ``ss_temp_-40``,
schematic).

An earlier form of this receiver exited the line bench at ff after the sweep
decks, and its run folder was not kept. The present receiver passes the ff
line bench (``signoff sim`` at ff, schematic). The five ff lock decks also
pass with the middle latch as strong as its inverters, and with a
resistor-fed mirror as the n tail under that latch or under the earlier
2/1 um latch (worst spacing 1.39 to 1.54 %), so that exit was not
reproduced.

Receiver middle latch as strong as its drivers
----------------------------------------------

With the shifted n pair, a middle latch as strong as the 1.5 to 1 inverters
that drive it held its state in 28 of 336 crossings of a development deck of
the receiver alone (kit corner files, 12 fF on each output, schematic). It
failed at 0.6 V common mode with 200 mV and 800 MHz at 105 C at tt, at ss
with either passive corner and at ff with high passives, at ss, -40 C and
1.71 V, and in 17 of the 48 fs crossings. It never failed at ff with its own
low passives. The pair swings the inverter inputs by only 0.2 to 0.4 V on
each side of the trip point there, which cannot overturn an equal latch. A
latch at 0.63/0.42 um, under half the inverter strength, toggles in all 336
crossings (tt, ss, ff, sf, fs and ss and ff with the opposite passives, -40
and 105 C, 1.71 and 1.89 V, 0.6 to 0.9 V common mode, 200 and 400 mV, 400
and 800 MHz).

Tap spacing with mismatch
-------------------------

The tap buffer's input inverter senses a slow starved edge, so its threshold
offset becomes time. Four times its area halves the spacing error with the
kit's mismatch models but slows the fastest band by 25 to 40 %, which breaks
the delay range at ss. The input inverter now has twice the length and an
nfet twice as wide, and the worst of 20 samples at tt (0.9 V common mode,
development harness) fell from 20.6 to 15.1 %, still over the specification's
8 %. Stronger starvers, a stronger latch and sensing both rails through a
latch gave nothing.

Tap spacing samples after the receiver's change
-----------------------------------------------

With the receiver for the cold crossing, the 20 mismatch samples of the line
bench at tt gave 3.20 to 13.49 %, 6 over the specification's 8 %, against
3.41 to 8.05 % and 1 over with the earlier receiver (``signoff sim`` at tt,
run ``/tmp/rxmc/tt1``, schematic). The receiver is not the cause. The kit
draws each device's mismatch in netlist order, and the receiver comes ahead
of the line in the bench, so its added devices give every stage and tap
buffer of the line a different draw under the same seed. Both sets of 20 are
samples of the same line, 7 of the 40 over 8 %.

The sample decks of that run were rerun with the mismatch of one block or
group of devices removed, by ``mult=1e12`` on its devices or
``mismatch_factor=0`` inside its subcircuit. Both keep the order of the
draws (development decks in ``/tmp/rxmc/exp``, tt, schematic).

.. list-table::
   :header-rows: 1

   * - deck
     - sample 6 (%)
     - sample 9 (%)
     - sample 11 (%)
     - sample 16 (%)
   * - present receiver, every device
     - 11.30
     - -13.49
     - -9.24
     - -9.16
   * - present receiver without its own mismatch
     - 11.32
     - -13.48
     - -9.22
     -
   * - present receiver, tap buffers without mismatch
     - 5.68
     - 8.05
     - 4.70
     - -7.21
   * - present receiver, delay stages without mismatch
     - 5.13
     - -6.28
     - -7.39
     - 2.88
   * - earlier receiver, every device
     - 4.51
     - 5.50
     - -6.11
     - 6.31
   * - earlier receiver without its own mismatch
     - 4.43
     - 5.53
     - -6.25
     - 6.32

The earlier receiver in the present decks gives its sign-off figures again,
3.41 to 8.05 % with sample 13 over. The replica bias moves no sample by more
than 0.2 points. Inside the stages and the tap buffers no group of devices
dominates. On sample 9, removing the mismatch of one group (input pair,
starvers, stage latch, band switches, tap input inverter, tap drivers) leaves
9.5 to 13.0 %. A larger receiver cannot lower the figure, because its own
mismatch moves the worst step by 0.14 points at most, so the receiver is
unchanged and the row stays in ``signoff/pending``.

Line bench measuring before the line settled
--------------------------------------------

The first line bench searched vctl on the third input edge, before the line
and its bias had settled. The delay drifts by about 2 % over the first five
cycles, which left a 9 % error on the first tap step. The search now uses the
sixth edge.

Interpolator loads moving ref and fb
------------------------------------

The interpolator's tap mux moves 20 to 150 fF onto its input with the code.
While every output driver of a tap buffer shared the input inverter's slow
node, that load moved ref and fb too, and leaving phase0 unloaded against
55 fF on phase8 gave 4.3 ps of skew. A pre-driver now isolates that node, the
PFD takes ref and fb from outputs of their own, and the skew is 2 ps or less
at every corner.

Band overlap at ss
------------------

The band overlap at ss was 6.7 to 7.7 %, because one band step (about 1.28)
was larger than the window's delay ratio at ss. The band capacitors are now
smaller, so a step is about 1.2 and the overlap at ss is 12.8 % at 0.9 V
common mode.

Window comparator hysteresis from a cross-coupled load
------------------------------------------------------

A latch-style cross-coupled load moved its output continuously over about
40 mV instead of snapping. Its hysteresis depended on the inversion level of
the input pair: 49 mV on the pfet pair at a width ratio of 1.25, and 3 to
4 mV on the nfet pair at 1.5. Most of what a slow ramp read was response lag,
17.8 mV at 0.05 mV/ns against 7.8 mV at 0.01 mV/ns. Each comparator now has a
mirror load, and its output switches about 7 % of the tail current onto the
output node. The flag asserts at the reference and releases 14 to 20 mV
inside it, with two edges per crossing under 3 mV of 800 MHz ripple at every
corner.

Window thresholds follow the supply
-----------------------------------

The references are taps of a poly string across vdd. They hold the assert
levels within 0.6 mV of 0.55, 0.61, 1.09 and 1.15 V when scaled to a 1.8 V
supply. In absolute terms they move by -28 to -58 mV at 1.71 V and +27 to
+59 mV at 1.89 V. The pump's compliance moves with the supply in the same
direction, so the window stays ratiometric. The devices allowed here hold no
bandgap element for an absolute reference.

Guard aperture measured with every tap moving
---------------------------------------------

Moving all taps together in the aperture sweep coupled the data inputs into
the shared clock lines. A flop then needed a tap that rose 36.6 ps before
ref, while in the thermometer it took one that rose 31.2 ps before. The
aperture is now measured with tap3 moved alone.

Guard windows from poly and MIM
-------------------------------

res_xhigh_po and a small MIM both scale with the corner like gate delays.
4 um of resistor measured 29.3, 33.6 and 24.9 kOhm at tt, ss and ff, and a
1.5 um MIM 5.4, 6.8 and 4.3 fF, so the early window spread from 72 to 173 ps.
The RC capacitance is now gate area, which moves by under 6 %, and the early
flop captures on a slow inverter after refi, so the gate delays of the fb
path cancel. The windows are 92 to 127 ps over the three corners.

Guard clock pfet width
----------------------

Widening the masters' pfets from 0.6 to 0.7 um moved the falling-data
aperture later (12.6 to 26.1 ps at tt), because the heavier load on refi
delayed the close more than the stronger pull-up sped the master. The clock
pfet is now 0.42 um with a 0.7 um data pfet.

res_xhigh_po in the loop operating point
----------------------------------------

During dynamic gmin stepping of the loop deck, the voltage-coefficient
expression of res_xhigh_po overflowed ("out of range for ^"), or the solver
reported a singular matrix at the guard's refb, although true gmin stepping
then converged. The window and guard now use res_high_po.

Code latch not written
----------------------

Once weak keepers were added to the interpolator's code latches, the code
never changed. The sampling pulse generator had a 1 um pull-up in series and
a 2 um pull-down, so pulse_b only reached 0.34 V and the latch pass gates
opened partly. The keeper restored the old value after each partial write.
The NAND pull-down is now 4 um and the pull-ups 4 and 6 um, which gives a
full pulse of about 230 ps at tt, 306 ps at ss and 177 ps at ff.

Interpolator power-up
---------------------

Without .ic the first-cut interpolator gave no output at codes 2, 4 and 6 and
a wrong phase at code 5 in 18 power-ups (ideal taps, tt), because its dynamic
code latches started near mid-rail. The latches now have weak keepers and are
held open while en is low, so the bus is loaded before any sampling edge
depends on the held code. All 18 power-ups are correct with en held high, and
the interp bench starts without .ic.

Sampling on tap k+2
-------------------

From tap k+2 the code reaches the steering 280 to 380 ps later at tt and up
to 500 ps at ss, which at 800 MHz lands on the falling edge. The interp bench
at tt showed 15.7 ps of falling-edge displacement on the 3 to 4 step. The
interpolator samples on the later tap of the pair instead, and a separate
pair unit with cascoded mux pairs makes pair changes move one unit directly.
Displacement is still 6 to 17 ps at tt on the line and 2.9 to 4.6 ps with
ideal taps, against the 2 ps wanted.

Skewed code drivers
-------------------

Drivers that pull up hard and down weakly were tried so that steering
switches make before they break. On the largest weight changes they
stretched the steering change, and one falling edge moved by 51 ps at tt.
The balanced drivers were restored.

Canceller transfer doublets, second pass
----------------------------------------

With phi4 and phi4b taken from two inverters in a row, the closed loop still
showed spikes of about 1 mV at both phi4 edges, and the ripple with the
canceller on was 2.22 mV against 2.06 mV bypassed at tt (pump bench). phi4
now comes through a pass gate and one inverter and phi4b through two
inverters. A weak cross-coupled pair pulls the two crossings within about
5 ps, and small final drivers slow both edges.

Threshold timing of the transfer dummies at ss
----------------------------------------------

At ss with vctl near 1 V only the pfets of the transfer switch and its dummy
conduct. The dummy's channel changes when phi4 is near 0.3 V, early in its
rise and late in its fall, while the switch's channel changes when phi4b is
near 0.3 V. Each phi4 edge therefore leaves a hump of about 1.2 mV lasting
150 to 200 ps, which aligned mid-rail crossings do not remove. The ripple
ratio at ss stays open. Driving each dummy from an inverter whose threshold
matches its switch's turn-on voltage is the next step.

Charge gain at the top of the window
------------------------------------

The one-cycle charge gain was 0.165 at 1.14 V at tt. The 4 um transfer pfet
barely conducts with its well on vdd, and the 67 um^2 capacitors settle
slowly through it. C1 to C3 are now 25 um^2, and the transfer, join and
phase 1 pfets are 10, 8 and 6 um, which gives 0.58 to 0.78 at tt. Wider
nfets balanced in channel charge raised the gain to 0.85, but the ripple
ratio at tt rose to 0.65, so they were not kept.

Pump node charge left after phase 1
-----------------------------------

A pulse that outlasts phase 1 leaves its tail on the pump node, about 50 fF
with the bypass switch, and that charge reaches vctl only a cycle later. At
ss the PFD's DN pulse outlasts phase 1 by up to 150 ps, and the one-cycle
gain there is 0.39 to 0.43. The phase 2 switch was widened to 2/4 um so that
C2 takes part of the tail. The gain deck reads vctl a quarter period into the
next cycle, because phi4 ends 150 to 250 ps after tap7 at ss. The gain at ss
stays under 0.5 and is open.

Bypass switch and the bypassed ripple
-------------------------------------

The bypassed ripple depends on the bypass switch. At tt it was 2.20, 1.47
and 0.79 mV with switches of 4/8, 2/4 and 1/2 um, because the switch
resistance filters the pump's doublet before it reaches vctl. The switch
stays at 4/8 um (about 300 ohm), so that the bypassed loop has the pump on
vctl as the ripple row intends.

Stronger DN pull-down in the PFD
--------------------------------

Doubling the DN driver's pull-down from 0.75 to 1.5 um moved the bypassed
offset at tt from +13 to +5 ps. It also raised the ripple with the canceller
on from 0.81 to 1.13 mV and moved the enabled offset to -10 ps, so it was not
kept.

Pump bench start
----------------

The start gate's first DN pulse lasts nearly a period and drops vctl by 30 to
45 mV, so the bench presets vctl above the lock point. Some presets left an
operating point from which the first time step failed under KLU: ss at
1.01 V, and tt at 0.94 V once the loop capacitor was reduced. The pump
bench's loop deck uses the default solver and presets vctl alone, and it
starts at every corner.

Loop gain spread over corners
-----------------------------

With the loop capacitor cut from 1 to 0.6 pF, vctl carries about 1.1 pF at tt
while bypassed, and the per-cycle gain a at 800 MHz is 0.048 to 0.057 at tt
and 0.023 at ss bypassed, 0.010 at ss with the canceller on, against 0.226
at 400 MHz at ff (pump bench and a held-vctl line deck, schematic). The
line's delay gain at the lock point spreads about 6 times between ss and ff,
so even a charge gain of 1 would leave a ratio of 9.8 between the extremes
against the 10.3 that 0.03 and 0.31 allow. The spread of the V-to-I gain
must come down before the canceller's gain can close R13.

Loop gain at ss with the canceller on
-------------------------------------

The per-cycle gain with the canceller on was about 0.010 at ss against the
0.03 wanted. It is the bypassed gain (0.023) times the one-cycle charge gain
(0.38 to 0.43). A DC sweep of ``replica_bias`` alone puts the ratio of the
V-to-I gain G to the reference current at about 1.47 per volt at the ss lock
point (0.97 V) and 1.6 per volt at the ff lock point (0.88 V), so the 2.85
times spread of the delay gain between ss and ff does not come from G, and
more degeneration cannot remove it. The pump fraction also falls with vctl,
from 2.3 at 0.55 V to 1.7 at 0.97 V at ss, which adds about 1.3 times to the
spread between ss at 800 MHz and ff at 400 MHz. The attempts below were made
on the schematic with the decks of the pump bench.

*Phase 1 held to the fall of tap7.* At ss the UP pulse ends about 450 ps and
the DN pulse about 545 ps after the ref edge, but phase 1 closed about 420 ps
after it, and phase 2 rose to only 1.07 V. The extra UP charge of a late fb
edge, which comes at the end of the pulse, was left on the pump node until
the next cycle. Phase 1 now ends at the fall of tap7 (135 degrees) instead
of the rise of tap2, and it closes about 735 ps after the ref edge at ss and
630 ps at ff. At ff, phi4 still starts 135 ps after phase 1 has closed.
Phase 2 lies inside phase 1 and only joins C2 to the pump node earlier. The
change was kept.

.. list-table::
   :header-rows: 1

   * - figure
     - ss before
     - ss after
     - ff before
     - ff after
   * - bypassed step, low / high vctl (mV)
     - 0.725 / 1.009
     - 0.725 / 1.008
     - 1.461 / 2.391
     - 1.474 / 2.378
   * - charge gain, low / high vctl
     - 0.38 / 0.43
     - 0.68 / 0.56
     - 0.96 / 0.53
     - 0.83 / 0.53
   * - ripple bypassed / on (mV)
     - 3.91 / 2.73
     - 3.96 / 2.72
     - 5.19 / 1.75
     - 5.15 / 1.76
   * - ripple ratio
     - 0.698
     - 0.686
     - 0.337
     - 0.341
   * - static offset bypassed / on (ps)
     - −9.3 / −9.2
     - −12.4 / −11.0
     - +30.2 / +29.1
     - +31.1 / +31.8

The gains and steps before the change come from the gain deck on the previous
canceller, and the ripple and offsets before it from the pump bench figures
in the README. The full sign-off run gave ripple ratios of 0.695 at ss and
0.323 at ff, so the ratio at ff now misses the stretch of 0.33. With the
charge gain at the ss lock point near 0.6, the gain with the canceller on at
ss is about 0.014, still under 0.03.

Tap2 now carries only the phase 2 inverter, and the line bench's copy of the
canceller's tap loads follows. The line bench at ss gave 1.183 to 4.626 ns,
a band overlap of 12.8 % and a tap spacing error of 1.84 % over the five
input conditions (1.91 % before). At ff it gave 0.690 to 2.994 ns and 41.3 %,
as before, and 1.36 % at the default input. Its run of the other four input
conditions at ff was stopped by the bench's 15 minute limit.

Both ``signoff sim`` runs of the pump bench hit the bench's 15 minute limit
with the machine full, after the gain deck had finished. The loop decks of
the same run folders were run to their end with ngspice directly (540 s of
CPU at ss and 607 s at ff), and the figures come from ``pump_measure`` on
their output.

At tt the gain deck gave a charge gain of 0.79 / 0.67 (0.78 / 0.58 before)
and a bypassed step of 0.986 / 1.408 mV. Its loop deck, also run directly
after the bench's limit, gave a ripple of 3.23 / 0.93 mV (ratio 0.287, 0.266
before), static offsets of +19.8 / +10.8 ps as before, and 0.826 mW in the
PFD, pump and canceller. The loop bench at ss was started on this change,
but it had not finished when it reached its 40 minute limit with the machine
full, so the closed-loop settling at ss with the change is not known.

*One more pump unit (m times 7/6).* A seventh unit of ``xpu`` on top of the
phase 1 change raised the bypassed step at ss to 0.830 / 1.163 mV and at ff
to 1.615 / 2.853 mV. The charge gain was 0.67 / 0.56 at ss, but fell to
0.83 / 0.49 at ff, under the 0.5 that the canceller must hold, and the
cause of that fall was not examined. The ripple ratio was 0.694 at ss
(3.77 / 2.62 mV) and 0.288 at ff (6.07 / 1.75 mV). The gain with the canceller on at ss would be
only about 0.015, and at ff at 400 MHz the bypassed gain would rise from
0.226 to about 0.26. The change was not kept.

*Phase 2 removed.* With phase 1 covering the whole pulse, the phase 2
generator and its sample switch were taken out on top of the phase 1 change,
to lower the capacitance of the pump node and save 10 transistors. C2 then
joins the stack only through the join switch. The charge gain was
0.69 / 0.58 at ss and 0.77 / 0.54 at ff. The ripple was 4.02 / 2.84 mV at ss
(ratio 0.706) and 5.26 / 1.74 mV at ff (ratio 0.330), and the canceller drew
0.246 mW at ff instead of 0.284 mW. The gain at ss rose by only 2 to 3 %,
while the ripple ratio at ss became worse, so the change was not kept.

*Pump units switched by band and canceller state (lock_corners, attempt 1).*
The pump reference in
``replica_bias`` was given 15 identical units: six always on, four for bands
0 and 1, one with the canceller on, three more with the canceller on in
bands 0 to 3 and one more in bands 0 and 1, so bands 0 and 1 run 10 units
bypassed and 15 on. The pump's pfet mirror and its reference were widened
from 8 to 20 um to keep the up side in saturation at the larger currents.
On the model bench the smallest gain inside the margins rose to 0.0315,
0.0417 and 0.0666 at ss, tt and ff and the largest was 0.080, 0.169 and
0.290. The tt loop locked with 4.0 ps of static error, settled in 33.9 ns
(model 37.0 ns) and drew 8.688 mW. At ss the pump bench's static offset
moved from -12.4 / -11.0 ps to -21.6 / -35.3 ps (bypassed / on), so the ss
loop settled near 1.04 V bypassed and drifted above the window's 1.094 V
with the canceller on, and the logic ended in cal_fail at band 0. With the
mirror back at 8 um the offsets were +12.9 / +34.5 ps, and with the band
units held off -34.6 / -47.0 ps, so the offset follows the up and down
match at the switched currents and needs a mirror that matches over the
whole current range. The change was not kept in that form.

*Cascoded pump references (lock_corners, attempt 2).* The same 15 units were
kept, and each reference in ``replica_bias`` was given the cascode of the
output it feeds, with the same device and gate bias: the sink reference and
the mirror that feeds ``pump_bp`` each stand under a copy of the pump's sink
cascode on a copy of its bias, and the ``pump_bp`` reference stands over a
copy of the source cascode with its gate on vss. The sink mirrors were
widened from 4 to 10 um and the source mirrors from 8 to 40 um, with the
one-eighth devices in step. An own DC deck of the pump and ``replica_bias``
(schematic, the signoff corner headers) gave an UP to DN mismatch over 0.55
to 1.15 V, in every band and canceller state, of -0.5 to -3.6 % at tt, -0.4
to -3.9 % at ss and -0.6 to -3.6 % at ff, against -1.5 to -18.3 %, +0.2 to
-15.3 % and -2.7 to -19.9 % for the same units on the earlier pump and
+3.7 to -6.3 % on attempt 1. The mismatch grows towards the top of the
window in every state, where the source cascode leaves saturation and the
pump's pfet mirror loses drain voltage that its reference keeps, so the
1 % aimed for is not reached. On the pump bench the static
offsets bypassed / on became +6.7 / -5.4 ps at tt, +0.05 / -9.8 ps at ss
and +22.8 / +12.7 ps at ff, and the ripple ratios 0.170, 0.615 and 0.281
(schematic). The model bench gave a smallest gain inside the margins of
0.0451, 0.0383 and 0.0710 at tt, ss and ff and a largest of 0.178, 0.0864
and 0.3105, the last in band 7 at 450 MHz bypassed, on the six fixed units
(schematic). The loop runs locked at every corner with static errors of
1.8, 12.8 and 15.4 ps at tt, ss and ff, and the ss run held the error
within 12.9 ps through its last 128 cycles with a drift of -1.1 ps (loop
runs, schematic). The largest gain at ff was over the 0.31 that the
bandwidth allows, so the form below replaced it.

*Five fixed units (lock_corners, attempt 3).* One of the six always-on units
now runs in bands 0 to 3 only, and a unit of the group for the canceller in
bands 0 to 3 now runs with the canceller in every band. Bands 4 to 7 then
run 5 units bypassed and 7 on, and every other band and state keeps its
count. The own DC deck gave a mismatch of -0.4 to -3.6 % at tt, -0.3 to
-3.9 % at ss and -0.5 to -3.6 % at ff. On the pump bench the static offsets
bypassed / on were +6.8 / -5.4 ps at tt, +0.03 / -9.8 ps at ss and
+23.2 / +12.7 ps at ff, the charge gain 0.80 / 0.68, 0.69 / 0.55 and
0.85 / 0.61 at the low / high end, and the ripple ratios 0.171, 0.615 and
0.285 (schematic). The model bench gave a from 0.0383 to 0.0879 at ss,
0.0459 to 0.176 at tt and 0.0759 to 0.304 at ff, the largest in band 7 at
450 MHz with the canceller on, and a bandwidth ratio of 0.0484 at ff
(schematic). The loop runs locked at every corner:

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - tt
     - ff
   * - static phase error, CMOS / differential (ps)
     - -12.7 / -10.5
     - -1.8 / -0.2
     - +15.4 / +16.9
   * - error band over the last 128 cycles (ps)
     - 12.8
     - 2.0
     - 15.8
   * - settled after arm, transistors / model (ns)
     - 278.8 / 57.7
     - 29.7 / 34.3
     - 33.6 / 24.3
   * - error step at the canceller's enable (ps)
     - -14.7
     - -8.2
     - -7.7
   * - power (mW)
     - 7.59
     - 8.81
     - 9.86
   * - ngspice CPU of the transistor deck (s)
     - 941
     - 1039
     - 1115

The ss ripple ratio, the ss settling against the model and the power at tt
stay open in ``signoff/pending``.

Pump references holding each other off
--------------------------------------

Once each pump reference in ``replica_bias`` carried the cascode of the
output it feeds, the copy of the sink cascode bias took its current from
``pump_bp``, and ``pump_bp`` took its current through a cascode on that bias.
Both could rest off. The first pump bench at ss read a bypassed step of
0.010 / -0.209 mV, a charge gain of -2.83 and 0.057 mW in the pump (0.276 mW
once fixed), and a DC operating point at ss in bands 4 to 7 bypassed found no
pump current at all (own DC deck of pump and replica_bias, schematic). A long
pfet now feeds the cascode bias 0.9 to 1.9 uA over the corners, which lifts
its gates about 15 mV above the pump's own, and a transient from a zero
supply starts the bias at every corner.

Interp bench time step
----------------------

At 25 steps a cycle the interp bench's edges scattered by up to 12 ps at
400 MHz, and the same deck with only its time step changed moved the settled
phases by 10 to 20 ps, which the displacement figure read as movement. At
100 steps a cycle the 400 MHz displacement at tt fell from 9.9 / 15.1 to
1.6 / 2.3 ps. The outputs also settle over about six cycles after en rises,
so each deck counts its first code from eight cycles after the enable. At ff
the first two steps of a piece still read up to 0.54 ps apart from the
single deck.

Pump bench start from the line fit
----------------------------------

When the pump bench began to take its band from the model bench's line fit,
its vctl start was first put 30 mV above the fit's lock point for 1.25 ns.
At tt that gave a start of 0.90 V in place of 0.94 V (pump bench at tt,
``signoff sim signoff/dll.toml pump --corner tt``, schematic). The fit times
one edge through the line at 100 MHz, and its lock point of 0.869 V lies
19 mV above the 0.850 V at which the pump loop settled in that run. The old
start had been set from a lock point of 0.909 V taken from an older
held-vctl line deck. The start is now 70 mV above the fit's lock point,
which gives 0.94 V at tt again.

Loop deck step ceiling
----------------------

To cut the loop deck's CPU time, its step ceiling was raised from 10 to
20 ps. At tt the deck took 675 s of CPU in place of about 1100 s, but the
static phase error moved from 2.60 to 4.39 ps and the strobe's
deterministic jitter from 0.40 to 0.61 ps (loop bench at tt, schematic),
so the step itself set about 2 ps of the figure. The ceiling stays at
10 ps, and the run was shortened instead by starting it near lock with a
relock.

Model settling against the transistor loop
------------------------------------------

Attempt 1 of row model_agreement. On the records of the loop runs of the
earlier sign-off, which started from a line reset (schematic), the model
settled in 34.63, 57.59 and 24.39 ns against 29.49, 279.54 and 33.75 ns on
transistors at tt, ss and ff (17.4, 79.4 and 27.7 %). The records showed four
things that the model lacks: the line's delay trails vctl by 2.0 to 4.0 ns
because the stage bias follows it slowly (a 200 mV vctl step deck at
800 MHz in band 1), the first DN pulse after ``arm`` lasts a period when
``fb`` leads by less than the start gate needs to let go (184 to 289 ps),
the pump passes only 52 to 58 % of the ideal charge for a 400 ps lead
because its replica node takes the UP current meanwhile, and the release of
``line_reset`` lifts vctl by 31 to 45 mV. A model fitted with all four from
new fit decks gave 7.0, 89.2 and 4.7 % on those records. At ss the canceller's
enable still moved the transistor error by −14.8 ps against about −3 ps in
the model, whose zero-skew charges come from decks that have not settled
after the start gate's long first DN pulse.

That model was not taken into the design. With the lag its
``bandwidth_ratio`` at ff is 0.078 against the specification's 0.05 and its
largest a is 0.49, because band 7 near 450 MHz with the canceller on rings
(model bench at ff, schematic), which no transistor run has checked yet.
Started from the relock of the loop bench, it lost the start at ff and
locked only through the band search, while the transistors locked at once. The lag stands in
``signoff/pending`` as ``line_lag_model``.

Attempt 2 of row model_agreement came with the relock start of the loop
bench, with the model as it is. At tt the model's PFD, started by its first
``fb`` edge on a late error beyond its reset delay, pairs each ``fb`` edge
with the next ``ref`` edge and drives vctl to ground, where the transistor
PFD recovers within a few cycles. At ss and ff it gives 27.4 and 77.8 %
(loop benches at tt, ss and ff, schematic). On transistors the first DN
pulse lasts about 1.2 ns and takes vctl 118 mV lower, and the next pulses
are UP (loop run at tt). The likely cause is the line's lag: the next ``fb``
edge still comes about 114 ps after ``ref``, inside the PFD's reset of
173 ps, because the stage bias has not yet followed vctl, so that edge is
lost and the pairing comes right. The model's line follows vctl at once, so
its next ``fb`` edge comes after the reset.

Relock start from the operating point
-------------------------------------

The relock start first set only vctl by an initial condition. The bypassed
canceller joins the pump node and its capacitors to vctl on the first tap
edges, and the operating point had left the pump node at 1.53 V, so vctl
rose by 58, 232 and 72 mV at tt, ss and ff before ``arm`` rose (loop bench,
schematic). The pump node and the two canceller capacitor nodes now start at
vctl with it, and vctl holds within 2 mV until ``arm`` rises (8 ns deck at
ss). A start a fifth of a period late took vctl within about 70 mV of the
window's low level once the start gate's first DN pulse had run, so the
start is a tenth of a period late.

Ripple ratio at ss
------------------

Attempt 1 of row ripple_ratio at ss. Near 1 V at ss only the pfets of the
transfer switch and its dummy conduct, and each phi4 edge left a hump of
about 1.2 mV on vctl, so the ratio read 0.611 against 0.5. The transfer pfet
was narrowed from 10 to 6 um and its dummy from 5 to 3 um, which still
settles C1 to C3 onto vctl within phase 4. The pump bench then gives 0.147,
0.413 and 0.291 at tt, ss and ff, with one-cycle charge gains of 0.60, 0.53
and 0.52 at the top of the window (``signoff sim`` pump bench at each corner,
schematic), so the row is met. The charge gain keeps only 0.02 to 0.03 above
the 0.5 that the drawn canceller's own row will ask, and the threefold
stretch (0.333) is still missed at ss.

Power attempts
--------------

The row asks for at most 8 mW at tt from the loop bench, and the sign-off run
of ``33ce7ad`` gave 8.693 mW. Every loop figure below comes from the loop
bench at tt (``signoff sim signoff/dll.toml loop --corner tt``, schematic),
the UP to DN match from an own DC deck of the pump and ``replica_bias`` over
0.55 to 1.15 V in every band and canceller state (sign-off corner headers,
schematic), and each attempt stands on top of the ones kept before it.

*Attempt 1 of row power.* The sink reference in ``replica_bias`` and the
mirror that feeds ``pump_bp`` each carried the whole pump current, so the pump
reference drew more than twice the current of the pump it biases. Each of the
15 units became five of the stage-length pfets in series, which pass 0.156 to
0.162 of one of them at tt, ss and ff over the window (DC deck of
``replica_bias`` with the drains at 0.65 V, schematic), and the references and
their cascodes were cut to a sixth of the pump's widths. The pump now repeats
each reference device six times, and its up mirror went from 40 to 45 um,
because at 40 um the mismatch reached -4.02 % at ss at the top of the window.
The DC deck gave a mismatch of -0.43 to -3.57 % at tt, -0.23 to -3.92 % at ss
and -0.47 to -3.61 % at ff, against -0.45 to -3.59, -0.32 to -3.95 and -0.51
to -3.64 % before, and pump currents 5.6 % below to 4.0 % above the earlier
ones. The stacks hardly feel the drop across the series switches, so the
switched groups now run as strong as the fixed ones, which they did not
before. The one-eighth devices on ``pump_bp`` in the pump and its bias kept
their 5 um and now carry a ninth of the pump current. The loop locked with a
static error of 1.10 ps and drew 8.228 mW. The cost is the bias's speed. At a
sixth of the current ``pump_bp`` followed the five units added at the
canceller's enable in about 10 ns, against 2 to 3 ns before (transient deck of
the pump and its bias with static pumps at 0.87 V, band 1, tt, schematic). In
the loop the error rose to 20.5 ps about 12 ns after the enable, and the run
settled 87.7 ns after ``arm``, against 30.5 ns in the sign-off run. The stacks
add 60 transistors to ``replica_bias`` and the repeated mirrors 20 to the
pump. It was kept at first and then taken out. ``replica_bias`` sits in every
deck of the line, so the stacks raised the CPU of the line, interp, pump,
loop and model benches by about a fifth, and the clean-clone ``.ci/run`` of
``507dc1e`` took 294 core-minutes against the 200 of the budget, while the
row stays missed either way and the slower bias lengthens the canceller's
enable transient. A reference at a fraction of the pump current needs a form
with fewer devices.

*Attempt 2 of row power.* Stage9's tap buffer drove nothing, yet its
pre-driver and three drivers switched every cycle. Stage9 now drives only
copies of the tap buffer's input inverter and its dummy, placed in
``delay_line``. In a development deck of the line bench's circuit at 800 MHz
in band 1 (vctl 0.86 V, tt, schematic), stage8's delay moved by 0.01 ps at
most and the line drew 0.10 mW less, while stage9 with no load at all moved
stage8 by 0.14 ps on the rising edge and 0.26 ps on the falling edge, and ref
to fb by 0.5 ps. On top of attempt 1 the loop locked with a static error of
1.12 ps and drew 8.127 mW. Kept, on the earlier pump references once attempt
1 was taken out. ``model_fit`` counts devices only inside the leaf cells, so
the four devices are not in ``area.block_um2``.

*Attempt 3 of row power.* To win back the enable transient of attempt 1, the
mirror that feeds ``pump_bp`` and the ``pump_bp`` reference were doubled, so
that branch carries a third of the pump current, and the one-eighth devices on
``pump_bp`` were widened with the up mirror. The transient deck then had the
up current within 1 uA of its final mismatch 3 ns after the switch. In the
loop the error after the enable peaked at 14.2 ps, but the run still settled
only 84.0 ns after ``arm``, with a static error of 1.05 ps, and drew 8.181 mW.
The model bench on this form gave a smallest gain with the canceller on of
0.0397 at ss and 0.0661 at ff, and a largest of 0.0932 and 0.277. The settling
hardly moved for 0.054 mW, so the change was not kept.

Attempts 1 and 2 together were checked on the model bench at each corner and
on the pump bench at tt and ss (``signoff sim``, schematic), before attempt 1
was taken out. The figures of the sign-off run of ``33ce7ad`` stand in
parentheses.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - smallest gain inside the margins, canceller on
     - 0.0453 (0.0457)
     - 0.0397 (0.0385)
     - 0.0665 (0.0779)
   * - largest gain
     - 0.172 (0.176)
     - 0.0936 (0.088)
     - 0.279 (0.304)
   * - loop bandwidth over input frequency, as a / 2 pi before the model held the bias lag
     - 0.027 (0.028)
     - 0.015 (0.014)
     - 0.044 (0.048)
   * - worst static error of the sweep (ps)
     - 31.6 (28.7)
     - 25.2 (23.7)
     - 39.0 (36.9)
   * - lock time at 400 MHz (us)
     - 5.98 (5.98)
     - 4.86 (4.86)
     - 8.22 (8.22)
   * - ripple ratio
     - 0.149 (0.147)
     - 0.406 (0.413)
     - not run
   * - one-cycle charge gain, low / high vctl
     - 0.81 / 0.60 (0.80 / 0.60)
     - 0.71 / 0.53 (0.71 / 0.53)
     - not run
   * - static offset bypassed / on (ps)
     - +8.4 / -3.3 (+6.7 / -5.5)
     - +0.5 / -10.4 (-0.1 / -11.0)
     - not run

The smallest gain at ff fell by 15 %, more than the pump currents moved, and
the cause was not examined. With both attempts the loop locked at ss and ff
(loop bench, ``signoff sim`` at each corner, schematic), and the clean-clone
``.ci/run`` of ``507dc1e`` gave 8.112 mW at tt. The design keeps attempt 2
alone, and the row stays in ``signoff/pending`` with its figure from the
sign-off run in the README.

Tap spacing attempts
--------------------

The sample decks of the sign-off run were rerun at each sample's searched
vctl with the mismatch of one group of devices removed by ``mult=1e12``,
which keeps the order of the draws. These decks give the bench's worst step
again within 0.4 points (development decks in ``/tmp/spacing/study``, tt,
schematic). Over the five worst samples of the earlier design they gave:

.. list-table::
   :header-rows: 1

   * - deck
     - rms of the 40 steps (%)
     - worst step (%)
   * - every device
     - 5.85
     - 11.92
   * - stage latch without mismatch
     - 3.56
     - 9.42
   * - delay stages without mismatch
     - 2.37
     - 6.98
   * - tap buffers without mismatch
     - 4.48
     - 10.28
   * - tap input inverters without mismatch
     - 5.50
     - 12.35
   * - stage input pair, starvers or band switches without mismatch
     - 5.28 to 5.83
     - 10.31 to 12.52

The stage latch holds the largest share, not the tap input inverter. Its
devices were at minimum size, where the kit's mismatch expressions give a
threshold spread of about 55 mV for the nfet and 97 mV for the pfet, against
about 9 mV for the tap input nfet. Inside the tap buffer the input inverter,
pre-driver, drive stage and output drivers each carry a similar small share.

*Attempt 1 of row tap_spacing.* This attempt came before the decks above and
aimed at the tap input inverter. The dummy inverter on in_n became a second
sensing input. Its output passed an inverter of the pre-driver's size and
drove ``pre`` through a second pre-driver beside the first, so that the tap
would cross near the mean of both thresholds and of both sides of the stage.
The worst sample was 14.04 %, 5 of 20 over 8 % and the best 4.37 %, and the
line's power at tt rose from 4.77 to 4.97 mW (line bench, ``signoff sim`` at
tt with 20 samples, schematic). The added devices redraw every later device,
but the spread of the samples did not narrow. Not kept.

*Attempt 2 of row tap_spacing.* The four latch devices of each delay stage
were lengthened from 0.15 to 0.3 um at minimum width, which halves the
latch's strength and brings its threshold spread to about 25 mV (nfet) and
44 mV (pfet). The device count is unchanged, so every sample keeps its draw.
The worst sample fell from 11.92 to 10.97 % (sample 4), 2 of 20 over 8 %,
and the best was 2.90 % (line bench, ``signoff sim`` at tt with 20 samples,
schematic). In the same run the fastest delay at tt moved from 0.898 to
0.919 ns and the line's power from 4.77 to 4.76 mW. Sample 4 is a sum of
small shares. Removing the mismatch of the tap buffers, the stage input pair
or the starvers alone leaves 8.2 to 8.7 % (development decks). It was kept at
first, with attempt 3 on top, and then taken out. The longer latch slowed the
fastest band at ss to 1.239 ns at the window's top, so the loop bench at ss
chose band 0 with its 800 MHz lock point at 1.082 V, next to the window's
high level, the loop did not lock, and the read strobe gave no edge in the
figure window (clean-clone ``.ci/run`` of ``507dc1e``, schematic).

*Attempt 3 of row tap_spacing.* On top of attempt 2, the tap buffer's
pre-driver is twice as wide (1.68 and 0.84 um), which about halves its
threshold spread on the input inverter's edge. The dummy on in_n keeps its
gates but has its channel ends on its own rail, so it no longer draws
crossover current, and that pays for the wider pre-driver. Note that in_n
then lacks the Miller charge of the input inverter's drain and is a little
lighter than in_p. The worst sample was 10.61 % (sample 4), 1 of 20 over
8 %, and the best 2.42 %, and the line's power at tt is 4.76 mW (line bench,
``signoff sim`` at tt with 20 samples, schematic). Attempt 3 is kept without
attempt 2, and its 20 samples on the minimum-size latch are in the README's
sign-off figures. The row is still missed and stays in ``signoff/pending``.

The line rows of attempts 2 and 3 together at the nominal corners (line
bench, ``signoff sim`` at each corner, schematic), before attempt 2 was taken
out:

.. list-table::
   :header-rows: 1

   * - corner
     - delay inside the window (ns)
     - least band overlap (%)
     - worst spacing, no mismatch (%)
     - line power (mW)
   * - tt
     - 0.919 to 3.640
     - 24.5
     - 1.30
     - 4.76
   * - ss
     - 1.239 to 4.558
     - 12.2
     - 1.08
     - 4.26
   * - ff
     - 0.687 to 2.833
     - 39.3
     - 1.53
     - 5.17
   * - ss, -40 C
     - 1.156 to 4.502
     - 14.4
     - 2.14
     - 4.02

The tt row comes from the 20-sample run of attempt 3, and the ss, -40 C row
from the run at ss. The fastest delay at ss keeps 11 ps inside the
specification's 1.25 ns, against 51 ps before (1.199 ns in the sign-off run
of ``33ce7ad``). At ss the line draws 4.26 mW against 4.21 mW in that
sign-off run. The ss power of the earlier design was not rerun in the present
decks.

Bias lag fit at ss
------------------

The first lag deck read the delay's move as the mean of the edges between
half the step time and the step against the last edge. At ss the bias was
still drifting from the start of switching when vctl stepped at 0.80 V, by
more than the 50 mV step moved the delay, so that move came out under 2 ps
and the model bench stopped at ss (clean-clone ``.ci/run`` of ``bae7a07``,
schematic). The move is now read from the edges launched after the step
alone, against the last one, and the fit gives 6.7, 4.1 and 3.4 ns at
0.625, 0.825 and 1.025 V at ss from the same records.

Relock comparison taken out of the loop bench
---------------------------------------------

The loop bench compared the model with the transistors on the settling of
the relock start. That start lies beyond the start gate's pairing range and
the canceller's enable changes the pump gain while it settles, so the figure
measured the start transient (R26), and its fit decks cost about a fifth of
the bench's CPU once each bench ran its own. The comparison left the loop
bench until the period step replaces it, and ``model_agreement`` stays in
``signoff/pending``.

Attempt 3 of row model_agreement is the period step. The loop bench now runs
the model's fit decks beside the transistor deck, and once the loop has held
lock for 128 cycles the input period steps by +1.5 % at 470 ns and the run
goes on to 630 ns. The model is started at the same band with the canceller
on, settles at its own lock and is given the same step. The transistors
settle into 10 % of the step in 45.67 ns at tt, 68.51 ns at ss and 45.67 ns
at ff, the model in 13.96, 67.24 and 12.69 ns, so the comparison gives 69.44,
1.85 and 72.22 % (``signoff sim`` at each corner, schematic). Where the gain
is small (ss, a near 0.04) both are first order and agree. At tt and ff the
transistors' error holds for about four cycles after the step, then swings
past its final value by 35 and 49 % of the step and rings with a period of
about 30 cycles, while the model overshoots by 5.8 and 7.2 % and settles in
11 and 10 cycles. The model's fitted lag of the stages' bias (2.9 ns at
0.825 V at tt) and its own delays are too short for that ring, which needs
about four cycles of delay with a lag of a few cycles at a = 0.17. The next
step is a fit of the delay and lag from the transistors' own step response
at each corner, and the gain bound that those delays set (R29).


Run cost attempts
-----------------

The clean-clone ``.ci/run`` of ``2c115ed`` took 236 core-minutes against
the budget of 200. Its ngspice CPU was 3,407 s in the line bench (20
mismatch samples 1,262 s), 3,244 s in the interp bench, 2,797 s in the
loop bench, 1,816 s in the pump bench and 1,071 s in the model bench, and
the faults' patched copies took about 1,440 s more. The tries below were
first run on copies of that run's decks at tt, or read from its waveforms,
then together in the clean-clone ``.ci/run`` of ``490f338``.

1. Step ceilings. The loop deck ran at 51,174 time points for 470 ns, so
   its 10 ps ceiling, not the edges, sets its cost. At a 20 ps ceiling it
   took 388 s of CPU in place of 890 s, but the static phase error moved
   from -0.83 to -4.30 ps and the differential figure from 0.06 to
   -3.29 ps; at 25 ps it read +1.35 ps, at 15 ps and at 20 ps with
   ``xtrtol`` 3 or 5 it took longer than 660 s, and at 5 ps ngspice stopped
   with a time step too small in the logic's supply. A period step of
   1.5 % moves the error by 19 ps, so a 5 % overshoot is 0.9 ps and the
   loop deck keeps its 10 ps ceiling. The pump loop at 20 ps took 166 s in
   place of 391 s but moved the ripple ratio from 0.145 to 0.132 and the
   bypassed offset from 6.9 to 3.4 ps, so it keeps 10 ps too. The
   interpolator pieces at 800 MHz at 25 ps in place of 12.5 ps took 314 s
   in place of 619 s at tt with the INL at 3.179 in place of 3.187 steps,
   but in the sign-off run the ff pieces took 586 and 575 s in place of 322
   and 302 s, and the interp bench 3,952 s in all, so the ceiling went back
   to a hundred steps a cycle.
2. Shorter runs. Read from the pump loop's waveforms cut at 350 ns, the
   ripple ratio and the offset with the canceller on moved by at most
   0.0006 and 0.10 ps at tt, ss and ff, so the pump loop now stops at
   350 ns; the sign-off run of ``490f338`` gave the same ripple ratios
   (0.1453, 0.4246, 0.2902). The loop deck cut at 440 ns still locked at
   every corner, but at ss its error drifted by 1.1 ps over the last 128
   cycles, and at 410 ns ``locked`` fell to 0, so it keeps 470 ns. The
   line's lock search read at the 12th to 16th ref edge in place of the
   20th moved the delay by up to 1.1 ps while the receiver's common mode
   still settled, so its runs keep 30 ns.
3. Fewer search runs. Where only the spacing is read (the mismatch samples
   and the four corners of the input range), the line's search was let
   stop within 8e-4 of a period in place of 2e-4. A delay off by a fraction
   e of the period lands whole on the step from fb to the next tap1, so that
   step moves by 800 e %, and the ss corners of the input range read
   1.61 % in place of 1.07 % in the sign-off run of ``490f338``; every
   search stops within 2e-4 again. The samples keep a first step at band
   1's measured delay gain (1.1 ns/V) in place of 1 ns/V, which took a copy
   of the first sample's deck at tt without mismatch to lock in two runs
   and 41 s in place of three runs and 67 s; over the 20 samples at the
   2e-4 stop (``signoff sim signoff/dll.toml line --corner tt`` on the
   current tree) the searches took 3.8 runs on average in place of 4.1, a
   small gain, with the same worst spacing (11.73 %, 5 of 20 over).
4. The machine's load. The sign-off run of ``490f338`` took 44.9 minutes of
   wall time and 16,592 s of CPU (277 core-minutes). Its loop deck at tt ran
   the same 51,174 time points as in the run of ``2c115ed`` but took 1,195 s
   of CPU in place of 890 s, while an interpolator piece run alone after it
   took 90 s against 91 s inside it. The CPU that the same deck reports
   thus moved by a third from one sign-off run to the next, with a load
   that the machine's own counters do not show (its steal time stayed
   near zero); up to 18 ngspice runs went on at once on its 8 cores. No
   figure here comes from a run on a machine of two cores.
5. Operating points. Every transient of a deck on the line's test circuit
   (line sweep, line lock search, line fit, bias lag) began with an
   operating point that plain Newton could not find: the receiver's
   common-mode loop and the stage latches swing from one iteration to the
   next, so ngspice fell back to gmin stepping at about 1,500 to 4,400
   Newton iterations (36 points over tt, ss, ff and ss at -40 C, bands 0, 3
   and 7, vctl 0.35 to 1.4 V), against about 600 for the transient that
   followed in a line fit deck. Nodesets taken from the block's own
   published levels were tried first and converged in about 60 iterations
   at tt and ss but not at ff, where the latches still swung. Each bench
   run now solves the line's operating point once at its corner
   (``benches/line/line_op.sp``) and hands every node voltage to its decks
   as nodesets, which take 7 to 100 iterations at every one of the 36
   points. The line bench at tt with its 20 samples then gave the same
   figures to four digits and took 2,159 s of ngspice CPU in place of
   2,853 s, and the model bench at tt the same figures in 353 s in place
   of 398 s (``signoff sim`` at tt, schematic). The pump fit deck, whose
   bias alone was tried with fixed nodesets, saved only 10 to 15 % of its
   iterations and was left as it was.
6. Runs beyond the cores. The first deck of each bench run started at once,
   and the others once fewer ngspice runs than cores were going, so with
   eight bench runs at a time the machine held up to 18 runs on its 8 cores.
   Sixteen copies of a line fit deck at once took 24.6 s of CPU each, eight
   copies 19.3 s. Every deck now waits for a free core. The clean-clone
   ``.ci/run`` of ``e3a85b1``, with this and the nodesets of item 5, took
   37.6 minutes of wall time and 14,177 s of CPU (236 core-minutes), as much
   as the run of ``2c115ed``: the line bench took 1,979 s in place of
   2,145 s and its samples 1,211 s in place of 1,262 s, while the loop decks,
   which had not changed, took 3,218 s in place of 2,797 s. The CPU that a
   deck reports on this machine moves by up to a sixth from run to run,
   about as much as these cuts save, and the budget stays missed.

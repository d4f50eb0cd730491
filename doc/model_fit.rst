Model fit
=========

The model bench (``benches/model/model.sh``) measures every leaf block at the
corner that ``signoff`` names, writes the fit file ``fit.txt`` in its run
folder with ``build/bin/model_fit``, and then runs the model on it. Each deck
reads the corner's header and cells from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and drives the real blocks with stimulus sources only at
the boundary of the block being measured. The decks and the fit are run by
``fit_stage`` in ``benches/model/fit.sh``.

Every bench runs the fit decks that it reads in its own run folder, so no
bench takes a record that another bench made. The pump, interp and loop
benches need only a band and its lock point (``fit_line_stage``). They scan
every band at 0.85 V in one deck, take the two bands whose delay there
brackets each period they run at, and fit those alone on a short grid of
0.50, 0.70, 0.85, 1.00 and 1.25 V, which spans the window's levels at every
corner. The lock point rises with the band, so the band whose lock point
lies nearest mid-window is one of the two whenever mid-window lies near
0.85 V. At ff the scan and the whole fit choose the same band and lock
point within 0.1 mV.

Decks
-----

=================== ================================================ =====================================================
deck                blocks                                           fit keys
=================== ================================================ =====================================================
``line_fit.sp``     rx, delay line, tap buffers, PFD, tap loads      ``line.vctl_v``, ``line.delay_ns.b0`` to ``b7``
``pump_fit.sp``     replica_bias, two static pumps, PFD with pump    ``pump.*``, ``pfd.reset_ps``
``vctl_fit.sp``     replica_bias, PFD, pump, canceller, window       ``vctl.*``, ``canceller.*``, ``line.reset_*``
``lag_fit.sp``      rx, delay line, tap buffers, PFD, tap loads      ``line.lag_*``
``guard_fit.sp``    guard with synchronizer input loads              ``guard.early_ps``, ``guard.late_ps``
``window_fit.sp``   window with synchronizer input loads             ``window.*``
``div8_fit.sp``     div8                                             ``div8.ratio``
``survival_fit.sp`` rx, delay line, tap buffers, PFD, tap loads      ``line.survival_*``
=================== ================================================ =====================================================

The area keys do not come from a deck. ``model_fit`` sums the device area of
each leaf in ``cells.spice`` and counts the instances under ``strobe_dll``
through ``spice/delay_line.spice`` and ``spice/strobe_dll.spice``.

Measurements
------------

Line delay
    The line bench's circuit (``benches/line/line_dut.spice``) is driven at
    100 MHz with ``vctl`` held by a source. D is the time from the first
    rising edge of ``ref`` (the CMOS tap0) to the next rising edge of ``fb``
    (the CMOS tap8) at half the supply. The grid is 0.35, 0.55, 0.70, 0.85,
    1.00, 1.15 and 1.40 V, and the line passes edges at both ends in every
    band at tt, ss and ff.

Pulse survival
    The line bench's circuit runs one deck a band, with ``vctl`` held at
    0.55 V and then at 1.15 V, two levels of the line's grid. After a first
    pulse 2.5 ns high and 1.5 ns low, the input period falls by 6 % a cycle
    from 3.0 to 1.0 ns. ``fb``'s k-th rising
    edge belongs to ``ref``'s k-th until a pulse is lost, when ``fb`` falls
    a further period behind. The survival period is the shortest ``ref``
    period whose pulse reached ``fb``, or the shortest of the record where
    none was lost. The first edge's delay must lie within a quarter of the
    line fit's at that level, so a lost first pulse fails the fit, and the
    receiver's logic clock must keep every edge that ``ref`` kept. ``ref``
    itself loses pulses near 1.2 ns in the slowest band at ss, where the
    record ends. The survival period is read against the line fit's delay,
    which is that of a first edge out of the operating point and lies 10 to
    15 % above the delay of a running clock in band 7 at ss.

    Under ``signoff sim`` of the model bench at ``512ce35`` (schematic), band 7
    passed periods down to 1.93 and 1.26 ns at tt and to 2.17 and 1.71 ns at
    ss, at 0.55 and 1.15 V, while bands 0 and 1 lost no pulse down to about
    1.04 ns, the end of the record. The model's limit then agrees with the
    line where the line was run at 800 MHz with vctl held (R19): at ss band 7
    sits at 2.66 periods at the line reset level against a ratio of 1.94, and
    band 4 at 1.0 V at 1.94 against 1.88, where the line dropped 2 of 24
    edges; at tt band 7 at 0.6 V sits at 2.95 against 1.99. The eight decks
    took 248 s of ngspice CPU at tt and 187 s at ss, and the whole bench 689
    and 617 s. Lock time, harmonic locks and lock failures read as in the
    clean-clone run of ``328b3b8`` before the limit (5.98 and 4.86 us, none
    and none), and the worst static error 33.99 and 27.41 ps against 33.7
    and 27.4 ps.

Bias lag
    The line bench's circuit runs at 800 MHz in band 1 with ``vctl`` from a
    source that steps by 50 mV at 0.60, 0.80 and 1.00 V (at 24, 12 and
    10 ns), beside a run held at the lower level. At ss the line passes no
    edge to ``fb`` before about 19 ns at 0.60 V. Each ``ref`` edge, rising
    and falling, is followed tap by tap to ``fb`` in both runs, and each
    edge's move is its delay less that of the same edge in the held run,
    which takes out the bias's drift from the start of switching. The move
    is zero before the step and runs to a settled move through two lags in
    cascade, and each edge takes the time that it needs at the speed of the
    moment. A scan of both lags from 10 ps to 50 ns, with the settled move
    of each polarity by least squares, gives the pair of least residual.
    The settled move is fitted because at the lowest level at ss the delay
    has not settled by the end of the record.

Pump currents
    Two pumps are held static, one with UP on and one with DN on, with their
    outputs and the input of ``replica_bias`` on the same swept source. The
    DC sweep runs from 0.3 to 1.45 V in 10 mV steps and is interpolated at
    the grid of the zero-skew runs, which is 0.1 V apart from 0.55 to 1.25 V
    so that it follows the gain shaper's rise toward the window's top. The
    sweep and the zero-skew runs hold the pump reference at its five fixed
    units (``b0``, ``b1``, ``b2`` and ``cancel_on_b`` high). Operating points at 0.85 V then give the mean of
    the UP and DN currents in every band and canceller state, and
    ``pump.scale_bypass`` and ``pump.scale_on`` are those currents over the
    swept state's.

Zero-skew charge and reset overlap
    The PFD drives a pump whose output is held at the grid voltage, with
    ``ref`` and ``fb`` aligned. The pump's bias takes about ten cycles after
    ``arm`` to settle, so the net charge is integrated over cycles 12 to 16.
    ``pfd.reset_ps`` is the time that UP and DN are both above half the
    supply, averaged over the same cycles at 0.85 V.

Capacitance and charge gain
    Each window end (``vctl`` released at 0.59 V and 1.19 V) gets a base run,
    a run with ``fb`` 20 ps late in one cycle, and a run with 10 fC placed
    straight on ``vctl`` (100 uA for 100 ps, early in phase 2), bypassed and
    with the canceller on, with the pump reference at five units. The base
    and kick runs go on through six transfers, and are repeated with fifteen
    units, because a larger packet may leave more on the pump node and C1 to
    C3. Steps are read from 50 ps before the kicked edge to a quarter period
    into the next cycle and into the last, each against the base run. The
    capacitance in each state is 10 fC over the step of the known charge,
    and the two window ends are averaged. The first-transfer gain g1 is the
    charge that the kick delivers with the canceller on after the first φ4
    over the charge it delivers bypassed, so the step ratio that the pump
    bench reports equals ``charge_gain * cap_bypass_pf / cap_on_pf``
    (``model_fit`` prints that ratio as a comment line). The settled gain g∞
    is the same ratio at the record's end. The bypassed step falls by a
    quarter to a third over those cycles as the pump answers the higher
    vctl, and the ratio takes that out, since it moves both states alike.

Pedestal
    A further run with the canceller on keeps ``arm`` low, so the PFD sends
    no pulse. The ``vctl`` change over the same cycle times ``cap_on_pf`` is
    the pedestal.

Line reset
    ``line_reset`` rises 2 ns into a run that starts with ``vctl`` at 0.45 V,
    the canceller bypassed and the pump idle. The level at 30 ns is
    ``line.reset_vctl_v``, and the settling time ends at the last exit from
    a 10 mV band around it. The last quarter of the record must lie within
    2 mV of the level.

Guard and window
    The guard's taps are ideal edges through 50 ohm at D = T, and ``fb`` is
    moved by bisection to the skew at which each flag changes (9 steps over
    300 ps). The window sees a ``vctl`` ramp up and down that slows to
    0.05 V/us across each pair of thresholds. A threshold is the ramp voltage
    at which a flag crosses half the supply on the rising ramp, and the
    hysteresis is the difference from the falling ramp.

Area
    The area is device area, never layout area: W times L times m for every
    transistor and MIM capacitor, and width times length for every kit
    resistor, where the width of ``res_high_po_0p35`` is 0.35 um.

Fit runs
--------

The figures below come from ``signoff sim signoff/dll.toml model --corner C``
at each corner on the schematic with estimated wire loads. ``model_run`` was
not present, so each run stopped after writing ``fit.txt``. The ss and tt runs
shared the machine with each other and with other work, and ff ran beside
other work.

==================================== ============== ============== ==============
figure                               tt             ss             ff
==================================== ============== ============== ==============
line delay inside the window (ns)    0.900 to 3.779 1.185 to 4.627 0.691 to 2.995
pump UP / DN current at 0.85 V (uA)  58.5 / 60.2    47.0 / 47.6    72.7 / 75.6
zero-skew charge at 0.85 V (fC)      -1.06          -0.14          -2.24
reset overlap of UP and DN (ps)      172.7          241.9          118.4
vctl capacitance bypassed / on (pF)  0.943 / 0.830  1.064 / 0.900  0.821 / 0.728
one-cycle step ratio, low / high end 0.785 / 0.584  0.381 / 0.433  0.958 / 0.535
charge gain, low / high end          0.700 / 0.507  0.321 / 0.367  0.860 / 0.468
line reset level (V)                 1.119          1.068          1.168
line reset settling (ns)             5.6            7.1            4.3
guard early / late (ps)              130.4 / 87.0   143.3 / 94.0   108.7 / 79.4
window low / margin low (V)          0.567 / 0.629  0.540 / 0.597  0.594 / 0.659
window margin high / high (V)        1.092 / 1.152  1.037 / 1.094  1.146 / 1.209
worst window hysteresis (mV)         19.2           17.8           19.4
device area of the IP (um2)          2132           2132           2132
ngspice CPU of the fit decks (s)     390            422            501
==================================== ============== ============== ==============

The step ratios agree with the pump bench's one-cycle charge gain. The
ngspice CPU is over the 300 s aimed for, and the line deck takes 223 to 260 s
of it, because each of its 56 points needs its own operating point of about
400 transistors.

Because the window keys are read on the rising ramp, ``window.low_v`` and
``window.margin_low_v`` are the release levels, which lie one hysteresis above
the 0.55 V and 0.61 V at which those flags assert on a falling ``vctl``. The
reset overlap at ff is 118 ps at half the supply, under the 120 ps that the
architecture gives for the PFD's reset delay.

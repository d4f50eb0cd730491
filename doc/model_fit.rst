Model fit
=========

The model bench (``benches/model/model.sh``) measures every leaf block at the
corner that ``signoff`` names, writes the fit file ``fit.txt`` in its run
folder with ``build/bin/model_fit``, and then runs the model on it. Each deck
reads the corner's header and cells from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and drives the real blocks with stimulus sources only at
the boundary of the block being measured. No result is shared with another
bench or kept between runs.

Decks
-----

=================== ================================================ =====================================================
deck                blocks                                           fit keys
=================== ================================================ =====================================================
``line_fit.sp``     rx, delay line, tap buffers, PFD, tap loads      ``line.vctl_v``, ``line.delay_ns.b0`` to ``b7``
``pump_fit.sp``     replica_bias, two static pumps, PFD with pump    ``pump.*``, ``pfd.reset_ps``
``vctl_fit.sp``     replica_bias, PFD, pump, canceller, window       ``vctl.*``, ``canceller.*``, ``line.reset_*``
``guard_fit.sp``    guard with synchronizer input loads              ``guard.early_ps``, ``guard.late_ps``
``window_fit.sp``   window with synchronizer input loads             ``window.*``
``div8_fit.sp``     div8                                             ``div8.ratio``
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

Pump currents
    Two pumps are held static, one with UP on and one with DN on, with their
    outputs and the input of ``replica_bias`` on the same swept source. The
    DC sweep runs from 0.3 to 1.45 V in 10 mV steps and is interpolated at
    the grid of the zero-skew runs.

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
    with the canceller on. Steps are read from 50 ps before the kicked edge
    to a quarter period into the next cycle, each against the base run. The
    capacitance in each state is 10 fC over the step of the known charge,
    and the two window ends are averaged. The charge gain is the charge that
    the kick delivers with the canceller on over the charge it delivers
    bypassed, so the step ratio that the pump bench reports equals
    ``charge_gain * cap_bypass_pf / cap_on_pf``. ``model_fit`` prints that
    ratio as a comment line.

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

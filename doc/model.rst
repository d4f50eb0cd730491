Loop model
==========

The model is an event simulator of edges around the Verilated ``rtl/dll_ctrl.sv``.
Its analog blocks are the fits of one corner, read from a fit file, and its
logic is the RTL itself, clocked on the model's ``clk_div``. It is built by
``make model`` into ``build/bin/model_run``, and the class ``strobe::Loop`` in
``model/loop.hpp`` serves the logic bench. Times are in ns, voltages in V,
currents in uA, charges in fC and capacitances in pF.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - block
     - model
   * - input clock
     - 50 % duty, frequency and phase settable while running, can be stopped.
       ``ref`` is the input clock (tap0).
   * - line
     - Every input edge, rising and falling, travels the line at the speed
       1/D(band, vctl), where D comes from the fit through a monotone cubic
       in vctl (Fritsch and Carlson), so that K_dl has no step at the grid
       points, and is extended straight beyond the grid (never below half of
       the band's smallest delay). Tap j is reached at progress j/8. A change
       of vctl, band or drift acts on the rest of each edge's path, so an
       edge in flight sees part of a vctl step. D follows the stages' bias,
       which trails vctl through two lags in cascade,
       ``line.lag_short_ns`` and ``line.lag_long_ns`` at the present vctl.
       A vctl set from outside (``set_vctl()``) is a held state, which the
       bias has already reached. A pulse launched while D over the input
       period exceeds the survival ratio of the band at the bias's vctl is
       lost whole, rising and falling edge, so no tap past tap0 sees it and
       ``fb`` and the fb divider stop. The ratio is D over the survival period
       at each of the fit's levels, linear in vctl between them and held
       beyond, because the measured limit follows D (1.68 to 1.76 at ss in
       bands 4 and 7 at 0.55 and 1.15 V, development run of the survival deck,
       schematic).
   * - PFD
     - UP is set by a ``ref`` edge and DN by a ``fb`` (tap8) edge; both clear
       ``pfd.reset_ps`` after both are high, and edges during the reset are
       lost. While ``arm`` is low both are held clear, and a pulse in flight
       when ``arm`` falls still lasts one reset delay. After ``arm`` rises, UP
       is held until the first DN.
   * - pump
     - I_up(vctl) while UP is high, minus I_dn(vctl) while DN is high. Each
       reset adds the fit's zero-skew charge less the (I_up − I_dn) share of
       the overlap, so a pulse pair carries Q(e) of the fit. Every pump
       charge is multiplied by the band's ``pump.scale_bypass`` or
       ``pump.scale_on``, which follows the retimed canceller state.
   * - canceller
     - Bypassed, pump charge goes straight onto ``vctl.cap_bypass_pf``. On,
       it is held as a packet. At each tap7 edge (end of φ4) the canceller
       passes (g1 · packet + pedestal) onto ``vctl.cap_on_pf`` and keeps
       r · packet for the next transfer, with r = 1 − g1 / g∞, so each
       packet arrives in shares g1, g1 r, g1 r² ... that add up to the
       settled gain g∞. The transfer switch settles late in φ4 on
       transistors, which is why the packet arrives at its end. g1 and g∞
       are interpolated in vctl between the window ends and, by the band's
       pump current, between the five-unit and the fifteen-unit tables.
       ``cancel_en`` takes effect at the same tap7 edge, after the
       transfer.
   * - line reset
     - While ``line_reset`` is high, vctl relaxes exponentially towards
       ``line.reset_vctl_v`` with the time constant that brings 0.45 V within
       10 mV in ``line.reset_settle_ns``.
   * - guard
     - On each ``ref`` edge the levels of taps 1, 2, 3, 5, 6 and 7 give
       coarse[5:0]. ``early`` is the level of ``fb`` ``guard.early_ps``
       before the edge, ``late`` the inverted level of ``fb``
       ``guard.late_ps`` after it, as in ``spice/guard.spice``.
   * - window
     - Four comparators on vctl. The fit's thresholds are the switch points
       for rising vctl, and the falling ones lie ``window.hysteresis_mv``
       lower.
   * - div8
     - One ``clk_div`` rising edge every ``div8.ratio`` input rising edges,
       since ``div8`` runs from the receiver and keeps running while the line
       loses pulses. The logic's inputs are driven from the guard flops and
       comparators at that edge, and its outputs act on the analog blocks at
       once.
   * - fb divider
     - Two ``div8`` in series on tap8: ``fb_div`` changes level every
       ``div8.ratio``²/2 ``fb`` edges.
   * - register port
     - ``reg_write`` toggles. ``write()`` and ``read()`` hold the address and
       data for 4 ``clk_div`` cycles. ``reset()`` pulses ``rst_n`` for 2
       cycles, returns the toggle low and waits 4 cycles.

``set_override()`` drives band, ``arm``, ``cancel_en`` and ``line_reset`` from
the caller in place of the logic, which keeps running. ``set_drift()`` takes a
function of time that scales D and the pump current.

Each ``fb`` edge gives a record of the launching ``ref`` edge, the delay D,
the input period T at launch, e = D − T, vctl, band and the logic's outputs.

Fit file
--------

The fit file has one ``key = value [value ...]`` a line, and ``#`` starts a
comment. Every key must appear exactly once. The reader refuses a missing,
repeated, unknown or unparsable key, a list whose length differs from its
grid, a grid that is not ascending and a block area that is not the sum of
the leaves.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - key
     - values
     - meaning
   * - ``corner``
     - name
     - corner of the measurement
   * - ``vdd_v``
     - 1
     - supply
   * - ``line.vctl_v``
     - N ≥ 5, ascending
     - vctl grid of the line, reaching below 0.55 V and above 1.15 V
   * - ``line.delay_ns.b0`` to ``b7``
     - N each
     - CMOS tap0 to tap8 delay of each band, vctl held
   * - ``line.reset_vctl_v``
     - 1
     - vctl that ``line_reset`` drives to
   * - ``line.reset_settle_ns``
     - 1
     - time from 0.45 V to within 10 mV of it
   * - ``line.survival_vctl_v``
     - S ≥ 1, ascending
     - vctl levels of the survival periods
   * - ``line.survival_period_ns.b0`` to ``b7``
     - S each, positive
     - shortest input period at which the band passed every pulse to
       ``fb``, vctl held
   * - ``line.lag_vctl_v``
     - L ≥ 1, ascending
     - vctl levels of the bias lag
   * - ``line.lag_short_ns``, ``line.lag_long_ns``
     - L each, not negative, short not over long
     - the two lags in cascade of the stages' bias behind vctl (the shorter
       zero for a single lag), held beyond the levels
   * - ``pump.vctl_v``
     - M ≥ 5, ascending
     - vctl grid of the pump
   * - ``pump.up_ua``, ``pump.dn_ua``
     - M each
     - UP current into vctl, DN current out of it (magnitude)
   * - ``pump.zero_skew_fc``
     - M
     - net charge a cycle with ``ref`` and ``fb`` aligned, bypassed
   * - ``pump.scale_bypass``, ``pump.scale_on``
     - 8 each, positive
     - pump current of each band over the swept one, bypassed and with the
       canceller on
   * - ``pfd.reset_ps``
     - 1
     - UP and DN width with aligned edges
   * - ``vctl.cap_bypass_pf``, ``vctl.cap_on_pf``
     - 1 each
     - whole capacitance on vctl, bypassed and with the canceller on
   * - ``canceller.vctl_v``
     - K ≥ 2, ascending
     - vctl points of the canceller
   * - ``canceller.charge_gain``
     - K
     - g1, share of a pump packet on vctl after the first φ4 that follows
       it, five pump units
   * - ``canceller.settled_gain``
     - K
     - g∞, share on vctl after every later φ4, five pump units
   * - ``canceller.pedestal_fc``
     - K
     - charge the canceller adds a cycle with no pump charge
   * - ``canceller.full_pump_scale``
     - 1, over 1
     - pump current of fifteen units over that of five
   * - ``canceller.full_vctl_v``, ``canceller.full_charge_gain``, ``canceller.full_settled_gain``
     - 2 or more each
     - vctl points, g1 and g∞ with fifteen pump units
   * - ``guard.early_ps``, ``guard.late_ps``
     - 1 each
     - fb lead and lag beyond which early and late read 1
   * - ``window.low_v``, ``window.margin_low_v``, ``window.margin_high_v``, ``window.high_v``
     - 1 each
     - comparator switch points, rising vctl
   * - ``window.hysteresis_mv``
     - 1
     - largest hysteresis of the four
   * - ``div8.ratio``
     - 1
     - input edges per ``clk_div`` period
   * - ``area.LEAF_um2``, ``area.block_um2``
     - 1 each
     - device area of each leaf of ``signoff/dll.toml``, instances in
       ``strobe_dll`` counted, and their sum

The line is extended beyond its grid, and the pump and canceller are held at
their end values. ``tests/cases/fit_tt.txt`` is a hand-made test set, not a
measurement.

Figures
-------

``model_run FIT_FILE`` prints each figure as ``name = number``, with notes on
standard error. A figure that cannot be computed stops it with a non-zero
exit and no line for that figure.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - run
   * - ``lock_time_us``
     - Cold start at 400 MHz after ``reset()``, default registers, CTRL
       written with enable alone. Time from the write to the logic's
       ``locked``.
   * - ``loop_gain_min``, ``loop_gain_max``
     - Every band that holds T between 0.55 and 1.15 V, 400 to 800 MHz in
       25 MHz steps, bypassed and with the canceller on. The loop is held at
       the band with ``set_override()``, preset to D = 0.8 T and settled.
       The figure is the settled per-cycle gain a = g∞ · I · K_dl / C at the
       lock point (g∞ = 1 bypassed), which the pump units are designed for.
       Beside it the log notes the decay of the model's own e after a 20 ps
       late phase step, fitted between 90 % and 5 % of the step, on the fit
       with its bias lags set to zero. The smallest a counts only where the
       loop settles inside the margin comparators.
   * - ``canceller_first_gain_*``, ``canceller_settled_gain_*``, ``canceller_first_share_*``
     - g1, g∞ and g1 / g∞ at both window ends (``low``, ``high``) with five
       and fifteen pump units.
   * - ``bias_lag_short_ns_*``, ``bias_lag_long_ns_*``
     - The fit's two bias lags at each level of the lag deck, named by its
       vctl in mV.
   * - ``bandwidth_ratio``
     - The same bands, frequencies and canceller states, settled in the same
       way, after which the input period steps by +1.5 %. The per-cycle
       delays from the step on, normalised to their final value, are the
       loop's step response from T to D. Its differences are the impulse
       response, and the figure is the largest -3 dB frequency of its
       transform over the input frequency.
   * - ``step_overshoot_max_pct``
     - The same period steps. The largest excursion of e beyond its final
       value (the mean of the last 64 cycles) on the far side from the step,
       in % of the step, over every band, frequency and canceller state.
   * - ``harmonic_locks``
     - Cold starts over the same frequencies, 8 start phases each (the input
       clock's first edge at 0 to 7/8 of T and the divider's first count
       0 to 7), in both canceller states. Count of runs that hold the logic's
       ``locked`` with D at 2T or a higher multiple, 4096 cycles after lock.
   * - ``lock_failures``
     - Count of the same starts that do not reach ``locked`` within 20 µs of
       input cycles, or that end without ``locked`` or with ``cal_fail``.
   * - ``static_phase_error_max_ps``
     - Largest magnitude of the mean e over the last 64 of the 4096 cycles
       after lock, over the same starts.
   * - ``block_area_um2``, ``area_LEAF_um2``
     - The fit's areas.

The decay of the model's e exceeds the analytic a by the loop's own latency.
A vctl change reaches only the part of the line that an edge has not yet
passed, and with the canceller on the charge lands at the end of φ4, most of
a cycle after the pulse. The canceller's residue delays part of each packet
further. On the hand-made set with a canceller that delivers at once, the
decay lies within 10 % of the analytic value at 800 MHz.

Settling against transistors
----------------------------

The model is compared with the transistors on a +1.5 % step of the input
period in TRACK, which the loop bench gives both (``build/bin/model_step``
and ``model_settle_error_pct`` of ``loop_measure``). Both take the overshoot
and the 10 % settling time from the same rule in ``meas/step_response.hpp``.

The loop run's relock start is no longer compared. It starts at D = 1.1 T,
beyond the start gate's pairing range, and the canceller's enable moves the
pump gain in mid-settling, so the comparison measured the start transient
rather than the loop's gain (R26 in ``doc/design_review.rst``). The start
stays a robustness case for the model's PFD. ``strobe::replay_start`` runs
the model from the run's period, preset vctl and register writes, and the
model tests check on the hand-made typical set that it locks before the run's
lock window, with the error inside 50 ps and D within a tenth of T, and that
its first pump pulse after ``arm`` is DN, as on transistors.

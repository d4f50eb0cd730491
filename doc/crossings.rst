Crossings
=========

The line, interpolator and pump benches are run once at each crossing of the
specification's ranges below by ``make crossings``, outside sign-off. The
crossings are corners of ``signoff/crossings/crossings.toml``, which includes
``signoff/dll.toml`` and adds only corners, so sign-off is unchanged. This file
is written by ``benches/crossings/table.py`` from the run folders under
``build/crossings``, and each figure is compared with the limit of its row in
``signoff/dll.limits.toml``.

========== ======= ======= ======== ==== ====
crossing   process vdd (V) temp (C) res  cap
========== ======= ======= ======== ==== ====
ss_cold    ss      1.71    -40      high high
ff_hot_low ff      1.71    105      low  low
ss_low_rc  ss      1.71    105      low  low
ff_high_rc ff      1.89    -40      high high
========== ======= ======= ======== ==== ====

A bench that stops at a crossing is listed with the last line of its log.
Figures come from the schematic with estimated wire loads.

========== ====== ==================== ======== ================= =========================== =================
crossing   bench  row                  value    limit             result                      run
========== ====== ==================== ======== ================= =========================== =================
ss_cold    line   line_delay_min       1.10619  at most 1.25 ns   met, schematic              line.ss_cold
ss_cold    line   line_delay_max       4.54453  at least 2.5 ns   met, schematic              line.ss_cold
ss_cold    line   band_overlap         13.356   at least 10 %     met, schematic              line.ss_cold
ss_cold    line   tap_spacing_corners  2.09246  at most 8 %       met, schematic              line.ss_cold
ss_cold    interp interp_inl           4.557    at most 1.5 steps missed, schematic           interp.ss_cold
ss_cold    interp interp_glitches      0        at most 0         met, schematic              interp.ss_cold
ss_cold    pump   ripple_ratio         1.1279   at most 0.5       missed, schematic           pump.ss_cold
ss_cold    pump   ripple_ratio_stretch 1.1279   at most 0.3333    missed (stretch), schematic pump.ss_cold
ff_hot_low line   line_delay_min       0.921457 at most 1.25 ns   met, schematic              line.ff_hot_low
ff_hot_low line   line_delay_max       3.47943  at least 2.5 ns   met, schematic              line.ff_hot_low
ff_hot_low line   band_overlap         30.77    at least 10 %     met, schematic              line.ff_hot_low
ff_hot_low line   tap_spacing_corners  1.12927  at most 8 %       met, schematic              line.ff_hot_low
ff_hot_low interp interp_inl           3.369    at most 1.5 steps missed, schematic           interp.ff_hot_low
ff_hot_low interp interp_glitches      0        at most 0         met, schematic              interp.ff_hot_low
ff_hot_low pump   ripple_ratio         0.2893   at most 0.5       met, schematic              pump.ff_hot_low
ff_hot_low pump   ripple_ratio_stretch 0.2893   at most 0.3333    met (stretch), schematic    pump.ff_hot_low
ss_low_rc  line   line_delay_min       1.15516  at most 1.25 ns   met, schematic              line.ss_low_rc
ss_low_rc  line   line_delay_max       3.35669  at least 2.5 ns   met, schematic              line.ss_low_rc
ss_low_rc  line   band_overlap         6.61276  at least 10 %     missed, schematic           line.ss_low_rc
ss_low_rc  line   tap_spacing_corners  0.733432 at most 8 %       met, schematic              line.ss_low_rc
ss_low_rc  interp interp_inl           3.514    at most 1.5 steps missed, schematic           interp.ss_low_rc
ss_low_rc  interp interp_glitches      0        at most 0         met, schematic              interp.ss_low_rc
ss_low_rc  pump   ripple_ratio         0.3778   at most 0.5       met, schematic              pump.ss_low_rc
ss_low_rc  pump   ripple_ratio_stretch 0.3778   at most 0.3333    missed (stretch), schematic pump.ss_low_rc
ff_high_rc line   line_delay_min       0.739318 at most 1.25 ns   met, schematic              line.ff_high_rc
ff_high_rc line   line_delay_max       4.74416  at least 2.5 ns   met, schematic              line.ff_high_rc
ff_high_rc line   band_overlap         59.9516  at least 10 %     met, schematic              line.ff_high_rc
ff_high_rc line   tap_spacing_corners  1.77377  at most 8 %       met, schematic              line.ff_high_rc
ff_high_rc interp interp_inl           3.328    at most 1.5 steps missed, schematic           interp.ff_high_rc
ff_high_rc interp interp_glitches      0        at most 0         met, schematic              interp.ff_high_rc
ff_high_rc pump   ripple_ratio         0.156    at most 0.5       met, schematic              pump.ff_high_rc
ff_high_rc pump   ripple_ratio_stretch 0.156    at most 0.3333    met (stretch), schematic    pump.ff_high_rc
========== ====== ==================== ======== ================= =========================== =================

Runs
----

- ``line.ss_cold``: ``signoff sim signoff/crossings/crossings.toml line --corner ss_cold --samples 0`` at commit ``fb6508b``
- ``interp.ss_cold``: ``signoff sim signoff/crossings/crossings.toml interp --corner ss_cold --samples 0`` at commit ``fb6508b``
- ``pump.ss_cold``: ``signoff sim signoff/crossings/crossings.toml pump --corner ss_cold --samples 0`` at commit ``fb6508b``
- ``line.ff_hot_low``: ``signoff sim signoff/crossings/crossings.toml line --corner ff_hot_low --samples 0`` at commit ``fb6508b``
- ``interp.ff_hot_low``: ``signoff sim signoff/crossings/crossings.toml interp --corner ff_hot_low --samples 0`` at commit ``fb6508b``
- ``pump.ff_hot_low``: ``signoff sim signoff/crossings/crossings.toml pump --corner ff_hot_low --samples 0`` at commit ``fb6508b``
- ``line.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml line --corner ss_low_rc --samples 0`` at commit ``fb6508b``
- ``interp.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml interp --corner ss_low_rc --samples 0`` at commit ``fb6508b``
- ``pump.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml pump --corner ss_low_rc --samples 0`` at commit ``fb6508b``
- ``line.ff_high_rc``: ``signoff sim signoff/crossings/crossings.toml line --corner ff_high_rc --samples 0`` at commit ``fb6508b``
- ``interp.ff_high_rc``: ``signoff sim signoff/crossings/crossings.toml interp --corner ff_high_rc --samples 0`` at commit ``fb6508b``
- ``pump.ff_high_rc``: ``signoff sim signoff/crossings/crossings.toml pump --corner ff_high_rc --samples 0`` at commit ``fb6508b``

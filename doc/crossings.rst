Crossings
=========

The line, interpolator and pump benches are run once at each crossing of the
specification's ranges below by ``make crossings``, outside sign-off. The
crossings are corners of ``signoff/crossings/crossings.toml``, which includes
``signoff/dll.toml`` and adds only corners, so sign-off is unchanged. This file
is written by ``benches/crossings/table.py`` from the run folders under
``build/crossings``, and each figure is compared with the limit of its row in
``signoff/dll.limits.toml`` or, for the project's own rows, ``signoff/dll.toml``.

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

========== ====== ==================== ======== ================= ======================== =================
crossing   bench  row                  value    limit             result                   run
========== ====== ==================== ======== ================= ======================== =================
ss_cold    line   line_delay_min       1.12152  at most 1.25 ns   met, schematic           line.ss_cold
ss_cold    line   line_delay_max       4.84918  at least 2.5 ns   met, schematic           line.ss_cold
ss_cold    line   band_overlap         19.0232  at least 10 %     met, schematic           line.ss_cold
ss_cold    line   tap_spacing_corners  2.47208  at most 8 %       met, schematic           line.ss_cold
ss_cold    interp interp_inl           0.688    at most 1.5 steps met, schematic           interp.ss_cold
ss_cold    interp interp_glitches      0        at most 0         met, schematic           interp.ss_cold
ss_cold    interp interp_dnl           0.504    at most 1 steps   met, schematic           interp.ss_cold
ss_cold    interp interp_monotonic     0        at most 0         met, schematic           interp.ss_cold
ss_cold    pump   ripple_ratio         0.2237   at most 0.5       met, schematic           pump.ss_cold
ss_cold    pump   ripple_ratio_stretch 0.2237   at most 0.3333    met (stretch), schematic pump.ss_cold
ff_hot_low line   line_delay_min       0.923222 at most 1.25 ns   met, schematic           line.ff_hot_low
ff_hot_low line   line_delay_max       3.49237  at least 2.5 ns   met, schematic           line.ff_hot_low
ff_hot_low line   band_overlap         30.8954  at least 10 %     met, schematic           line.ff_hot_low
ff_hot_low line   tap_spacing_corners  1.79517  at most 8 %       met, schematic           line.ff_hot_low
ff_hot_low interp interp_inl           0.475    at most 1.5 steps met, schematic           interp.ff_hot_low
ff_hot_low interp interp_glitches      0        at most 0         met, schematic           interp.ff_hot_low
ff_hot_low interp interp_dnl           0.481    at most 1 steps   met, schematic           interp.ff_hot_low
ff_hot_low interp interp_monotonic     0        at most 0         met, schematic           interp.ff_hot_low
ff_hot_low pump   ripple_ratio         0.2893   at most 0.5       met, schematic           pump.ff_hot_low
ff_hot_low pump   ripple_ratio_stretch 0.2893   at most 0.3333    met (stretch), schematic pump.ff_hot_low
ss_low_rc  line   line_delay_min       1.16048  at most 1.25 ns   met, schematic           line.ss_low_rc
ss_low_rc  line   line_delay_max       3.40419  at least 2.5 ns   met, schematic           line.ss_low_rc
ss_low_rc  line   band_overlap         7.94992  at least 10 %     missed, schematic        line.ss_low_rc
ss_low_rc  line   tap_spacing_corners  1.52567  at most 8 %       met, schematic           line.ss_low_rc
ss_low_rc  interp interp_inl           0.507    at most 1.5 steps met, schematic           interp.ss_low_rc
ss_low_rc  interp interp_glitches      0        at most 0         met, schematic           interp.ss_low_rc
ss_low_rc  interp interp_dnl           0.472    at most 1 steps   met, schematic           interp.ss_low_rc
ss_low_rc  interp interp_monotonic     0        at most 0         met, schematic           interp.ss_low_rc
ss_low_rc  pump   ripple_ratio         0.1424   at most 0.5       met, schematic           pump.ss_low_rc
ss_low_rc  pump   ripple_ratio_stretch 0.1424   at most 0.3333    met (stretch), schematic pump.ss_low_rc
ff_high_rc line   line_delay_min       0.740272 at most 1.25 ns   met, schematic           line.ff_high_rc
ff_high_rc line   line_delay_max       4.81392  at least 2.5 ns   met, schematic           line.ff_high_rc
ff_high_rc line   band_overlap         62.3692  at least 10 %     met, schematic           line.ff_high_rc
ff_high_rc line   tap_spacing_corners  2.05558  at most 8 %       met, schematic           line.ff_high_rc
ff_high_rc interp interp_inl           0.555    at most 1.5 steps met, schematic           interp.ff_high_rc
ff_high_rc interp interp_glitches      0        at most 0         met, schematic           interp.ff_high_rc
ff_high_rc interp interp_dnl           0.392    at most 1 steps   met, schematic           interp.ff_high_rc
ff_high_rc interp interp_monotonic     0        at most 0         met, schematic           interp.ff_high_rc
ff_high_rc pump   ripple_ratio         0.2563   at most 0.5       met, schematic           pump.ff_high_rc
ff_high_rc pump   ripple_ratio_stretch 0.2563   at most 0.3333    met (stretch), schematic pump.ff_high_rc
========== ====== ==================== ======== ================= ======================== =================

Runs
----

- ``line.ss_cold``: ``signoff sim signoff/crossings/crossings.toml line --corner ss_cold --samples 0`` at commit ``57c342a``
- ``interp.ss_cold``: ``signoff sim signoff/crossings/crossings.toml interp --corner ss_cold --samples 0`` at commit ``57c342a``
- ``pump.ss_cold``: ``signoff sim signoff/crossings/crossings.toml pump --corner ss_cold --samples 0`` at commit ``57c342a``
- ``line.ff_hot_low``: ``signoff sim signoff/crossings/crossings.toml line --corner ff_hot_low --samples 0`` at commit ``57c342a``
- ``interp.ff_hot_low``: ``signoff sim signoff/crossings/crossings.toml interp --corner ff_hot_low --samples 0`` at commit ``57c342a``
- ``pump.ff_hot_low``: ``signoff sim signoff/crossings/crossings.toml pump --corner ff_hot_low --samples 0`` at commit ``57c342a``
- ``line.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml line --corner ss_low_rc --samples 0`` at commit ``57c342a``
- ``interp.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml interp --corner ss_low_rc --samples 0`` at commit ``57c342a``
- ``pump.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml pump --corner ss_low_rc --samples 0`` at commit ``57c342a``
- ``line.ff_high_rc``: ``signoff sim signoff/crossings/crossings.toml line --corner ff_high_rc --samples 0`` at commit ``57c342a``
- ``interp.ff_high_rc``: ``signoff sim signoff/crossings/crossings.toml interp --corner ff_high_rc --samples 0`` at commit ``0d097cc``
- ``pump.ff_high_rc``: ``signoff sim signoff/crossings/crossings.toml pump --corner ff_high_rc --samples 0`` at commit ``0d097cc``

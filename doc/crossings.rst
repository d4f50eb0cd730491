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

========== ====== ==================== ====== ============== =========================== ==============
crossing   bench  row                  value  limit          result                      run
========== ====== ==================== ====== ============== =========================== ==============
ss_cold    line                                              not run yet
ss_cold    interp                                            not run yet
ss_cold    pump                                              not run yet
ff_hot_low line                                              not run yet
ff_hot_low interp                                            not run yet
ff_hot_low pump                                              not run yet
ss_low_rc  line                                              not run yet
ss_low_rc  interp                                            not run yet
ss_low_rc  pump   ripple_ratio         0.5081 at most 0.5    missed, schematic           pump.ss_low_rc
ss_low_rc  pump   ripple_ratio_stretch 0.5081 at most 0.3333 missed (stretch), schematic pump.ss_low_rc
ff_high_rc line                                              not run yet
ff_high_rc interp                                            not run yet
ff_high_rc pump                                              not run yet
========== ====== ==================== ====== ============== =========================== ==============

Runs
----

- ``pump.ss_low_rc``: ``signoff sim signoff/crossings/crossings.toml pump --corner ss_low_rc --samples 0`` at commit ``7b5b3ea``

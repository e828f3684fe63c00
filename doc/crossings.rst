=======================
Texel-Gain: crossings
=======================

The corners of ``signoff/texel_gain.toml`` lie on the diagonals of the specification's ranges (slow with
high passives and cold at 1.62 V, fast with low passives and hot at 1.98 V, and both processes with low
passives at 1.62 V and 85 C). The crossings below combine the ranges the other way. They are defined in
``crossings/texel_gain.toml``, which CI does not read, and are run once by ``make crossings``.

Crossings
---------

================== ======= ======= ====== ============== =============================================
crossing           process vdd (V) T (C)  res and cap    what it crosses
================== ======= ======= ====== ============== =============================================
ss_cold_high_vdd   ss      1.98    -40    high           slow and cold at the highest supply
ss_cold_low_r      ss      1.62    -40    low            slow transistors with low resistors, cold
ff_hot_low_high_r  ff      1.62    85     high           fast and hot at the lowest supply, high resistors
ff_cold            ff      1.98    -40    low            fast and cold
ff_cold_low_high_r ff      1.62    -40    high           fast and cold with high resistors, lowest supply
================== ======= ======= ====== ============== =============================================

Results
-------

The array (tg_dac) is simulated from its C-only extraction, as in the macro's configuration, and every
other block from its schematic (transistors with junction areas and estimated wire capacitance). The run is
``make crossings`` at commit 302c91a on 2026-12-22, which draws the array and then runs ``signoff sim -j 2
crossings/texel_gain.toml ac trim thd noise power --corner <the five crossings> --samples 0`` and
``signoff sim -j 2 crossings/texel_gain.toml function --corner ss_cold_low_r --samples 0``. The function
bench ran at ss_cold_low_r only. The dnl bench and the mismatch rows were not run. Power and
function_typical are held to their limits at the typical corner only, so their figures here are for
reference.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_high_vdd
     - ss_cold_low_r
     - ff_hot_low_high_r
     - ff_cold
     - ff_cold_low_high_r
     - status
   * - gain63_trimmed (dB)
     - 23.6 to 24.4
     - 24.11
     - 23.78
     - 23.96
     - 24.12
     - 23.97
     - met
   * - gain_range (dB)
     - ≥ 22
     - 23.71
     - 23.66
     - 23.92
     - 23.73
     - 23.82
     - met
   * - input_noise (uVrms)
     - ≤ 20
     - 12.72
     - 11.42
     - 16.16
     - 11.48
     - 12.87
     - met
   * - thd (dBc)
     - ≤ -40
     - -44.99
     - -44.98
     - -51.62
     - -45.22
     - -44.70
     - met
   * - bandwidth (MHz)
     - ≥ 5
     - 11.35
     - 14.64
     - 10.81
     - 14.98
     - 11.24
     - met
   * - power (mW)
     - ≤ 1.6 (tt)
     - 0.610
     - 0.660
     - 0.705
     - 0.799
     - 0.488
     - met
   * - weak_inversion
     - ≥ 0.9
     - 0.924
     - 0.919
     - 0.949
     - 0.926
     - 0.936
     - met
   * - trim_step (dB)
     - ≤ 0.15
     - 0.1444
     - 0.1439
     - 0.1447
     - 0.1442
     - 0.1447
     - met
   * - trim_down (%)
     - ≥ 12
     - 12.42
     - 12.36
     - 12.44
     - 12.40
     - 12.44
     - met
   * - trim_up (%)
     - ≥ 12
     - 12.27
     - 12.20
     - 12.29
     - 12.24
     - 12.29
     - met
   * - function_typical (dB)
     - 23 to 25 (tt)
     - \-
     - 23.67
     - \-
     - \-
     - \-
     - met
   * - function (dB)
     - ≤ 1.0
     - \-
     - 0.79
     - \-
     - \-
     - \-
     - met
   * - wake (us)
     - ≤ 10
     - \-
     - 5.54
     - \-
     - \-
     - \-
     - met
   * - powerdown_current (uA)
     - ≤ 1 (stretch)
     - 0.032
     - 0.031
     - 0.035
     - 0.027
     - 0.029
     - met
   * - gain63_untrimmed (dB)
     - reported
     - 24.11
     - 23.78
     - 23.82
     - 24.12
     - 23.83
     - \-
   * - trim code picked
     - \-
     - 8
     - 8
     - 9
     - 8
     - 9
     - \-


Every locked row that was run is met at every crossing. The trim picks code 9 where fast transistors meet
high resistors and code 8 at the other crossings. The closest margins are the trimmed gain at ss_cold_low_r (0.18 dB above 23.6 dB), weak
inversion at ss_cold_low_r (0.919 against 0.9) and the trim's reach upward at ss_cold_low_r (12.20 %
against 12 %). The wake time at ss_cold_low_r is 5.54 us with the unary trim, against 1.91 us with the
binary trim it replaced (the same command at commit 0ada223). The least headroom that the ac bench prints
(headroom_min_mv, the buffer's sink) is 58.9 mV at ss_cold_low_r, against the project's 50 mV row, which
this configuration does not judge.

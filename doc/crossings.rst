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
``make crossings`` at commit 820f7ac on 2026-12-23 (run X3), which draws the array and then runs ``signoff
sim -j 2 crossings/texel_gain.toml ac trim thd noise power dnl function codestep --corner <the five
crossings> --samples 0``. The run is of normal mode only. Commit 820f7ac predates the linearizer (lin = 1), which has not been run at
the crossings, and the later changes to the bias input and to stage 1. The mismatch rows were not run at the
crossings. Power, function_typical,
powerdown_current and iref_pd_ua are held to their limits at one corner only, so their figures here are for
reference. The last seven rows are the project's own rows of ``signoff/texel_gain.toml``, read from the
benches' logs, since this configuration does not judge them.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_high_vdd
     - ss_cold_low_r
     - ff_hot_low_high_r
     - ff_cold
     - ff_cold_low_high_r
   * - gain63_trimmed (dB)
     - 23.6 to 24.4
     - 24.11
     - 23.78
     - 23.96
     - 24.12
     - 23.97
   * - gain_range (dB)
     - ≥ 22
     - 23.71
     - 23.66
     - 23.92
     - 23.73
     - 23.82
   * - dnl (LSB)
     - ≤ 0.5
     - 0.081
     - 0.085
     - 0.059
     - 0.079
     - 0.069
   * - input_noise (uVrms)
     - ≤ 20
     - 12.72
     - 11.42
     - 16.16
     - 11.48
     - 12.87
   * - thd (dBc)
     - ≤ -40
     - -44.99
     - -44.98
     - -51.62
     - -45.22
     - -44.70
   * - bandwidth (MHz)
     - ≥ 5
     - 11.34
     - 14.63
     - 10.79
     - 14.97
     - 11.23
   * - power (mW)
     - ≤ 1.6 (tt only)
     - 0.633
     - 0.683
     - 0.730
     - 0.829
     - 0.505
   * - weak_inversion
     - ≥ 0.9
     - 0.924
     - 0.919
     - 0.949
     - 0.926
     - 0.936
   * - trim_step (dB)
     - ≤ 0.15
     - 0.1444
     - 0.1439
     - 0.1447
     - 0.1442
     - 0.1447
   * - trim_down (%)
     - ≥ 12
     - 12.42
     - 12.36
     - 12.44
     - 12.40
     - 12.44
   * - trim_up (%)
     - ≥ 12
     - 12.27
     - 12.20
     - 12.29
     - 12.24
     - 12.29
   * - function_typical (dB)
     - 23 to 25 (tt only)
     - 23.99
     - 23.67
     - 23.77
     - 24.00
     - 23.71
   * - function (dB)
     - ≤ 1.0
     - 0.74
     - 0.79
     - 0.55
     - 0.72
     - 0.64
   * - wake (us)
     - ≤ 10
     - 6.17
     - 5.23
     - 5.10
     - 4.63
     - 5.75
   * - powerdown_current (uA)
     - ≤ 1 (ff_hot only)
     - 0.0326
     - 0.0310
     - 0.0355
     - 0.0277
     - 0.0293
   * - gain63_untrimmed (dB)
     - reported
     - 24.11
     - 23.78
     - 23.82
     - 24.12
     - 23.83
   * - headroom_min_mv (mV)
     - ≥ 50 (project row)
     - 68.6
     - 58.0
     - 86.8
     - 64.9
     - 61.4
   * - vds_pair63_v (V)
     - ≥ 0.12 (project row)
     - 0.169
     - 0.167
     - 0.227
     - 0.171
     - 0.164
   * - gmid_ratio_t15
     - ≥ 0.9 (project row)
     - 0.921
     - 0.915
     - 0.947
     - 0.923
     - 0.933
   * - codestep settle_us (us)
     - ≤ 0.5 (project row)
     - 0.237
     - 0.178
     - 0.224
     - 0.217
     - 0.249
   * - codestep glitch_x
     - aim 3 (project row, stretch)
     - 10.4
     - 5.8
     - 7.2
     - 11.3
     - 7.7
   * - iref_pd_ua (uA)
     - ≤ 1 (project row, ff_hot only)
     - 6.1e-05
     - 2.3e-04
     - 1.5e-05
     - 2.6e-05
     - 8.2e-05
   * - trim code picked
     - 
     - 8
     - 8
     - 9
     - 8
     - 9

Every row is met at every crossing. The trim picks code 9 where fast transistors meet high resistors and
code 8 at the other crossings. The closest margins are at ss_cold_low_r: the trimmed gain 0.18 dB above
23.6 dB, weak inversion 0.919 against 0.9 (0.915 at trim 15), the trim's reach upward 12.20 % against 12 %,
and the least headroom of the sinks and cascodes, 58.0 mV against 50 mV (the buffer's sink). The code steps
settle in 0.18 to 0.25 us against 0.5 us; the worst glitch is 5.8 to 11.3 times the step on the small steps
at the major carry (31 to 32), above the aim of 3, as at the corners. The wake time is 4.63 to 6.17 us; it
was 4.97 to 6.57 us in the run before the iref switch and the buffer's bias changed (``make crossings`` at
commit 1d0a742) and 1.91 us at ss_cold_low_r with the binary trim that the unary legs replaced (commit
0ada223).

The generator's resistor
------------------------

The gain's drift compensation assumes that the chip's PTAT generator draws R_ptat as one res_high_po
segment 1.41 um wide and 22.13 um long, as ``benches/ptat.inc`` does. With ``ptat_segments = 1`` the bench
model takes R_ptat as two parallel chains of 21 one-micron segments instead (10.07 uA at tt, 27 C), whose
contacts carry the same share of the resistance as the loads'. ``make ptat`` runs the trim bench at the
five corners so (run P1, commit 820f7ac, extracted array); the one-segment figures are those of run D3.

============================== ======= ======= ======= ========== ==========
trimmed gain at code 63 (dB)   tt      ss_cold ff_hot  ss_hot_low ff_hot_low
============================== ======= ======= ======= ========== ==========
R_ptat one 22.13 um segment    24.15   23.84   24.17   23.84      23.83
R_ptat 1 um segments           24.24   23.70   24.28   23.93      23.94
trim code picked (segments)    8       7       8       8          8
============================== ======= ======= ======= ========== ==========

Every corner still meets 23.6 to 24.4 dB, but ss_cold keeps 0.10 dB instead of 0.24 dB and ff_hot 0.12 dB
instead of 0.23 dB, so the datasheet states the one-segment resistor as part of the iref pin's requirement.
The same run moves the PTAT current 1 % low and high (``ptat_scale``): the gain at code 63 moves 0.100 to
0.112 dB for each per cent.

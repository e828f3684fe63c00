Texel-Gain: second review of the plan
======================================

Cases found by reading the plan and the specification after the first review (``docs/review.md`` keeps
DR-1 to DR-10). Each was checked with a simulation of the whole macro at the corners concerned; figures
are from the schematic, run C1 (``make check`` in a fresh clone of commit 6163920, 2026-12-22).

Case 1: headroom at 1.62 V when hot
-----------------------------------

The plan budgeted headroom at ss_cold only, yet the PTAT currents peak when hot, and the specification
allows 1.62 V at 85 C. With resistors low the currents are about 1.36 times typical there and the
overdrives of strong-inversion devices grow. The case held for the plan: no locked corner pairs the
lowest supply with the highest temperature.

Answer: the DAC cells were sized for that point from the start (switch pair under the cascode, source
overdrive near 0.23 V at tt), and the project's configuration adds two corners, ss_hot_low and
ff_hot_low (ss or ff transistors, resistors and capacitors low, 1.62 V, 85 C), at which every row is
judged, with two rows of its own: ``headroom`` (least V_DS - V_dsat over the sinks and cascodes at
code 63, at least 50 mV) and ``pair_vds`` (V_DS of a stage-2 pair device, at least 4 U_T at 85 C,
0.12 V). At ss_hot_low: headroom 82 mV, the stage-1 sinks 130 mV, tail at 0.67 V, pair V_DS 0.23 V,
trimmed gain 24.01 dB, range 23.86 dB; at ff_hot_low: 86 mV, 23.90 dB, 23.87 dB. The tightest corner
stays ss_cold (66 mV, the buffer's sink).

Case 2: THD at the lowest trim code
-----------------------------------

The plan took THD at the default trim, but a part trimmed down to code 0 runs its pair at 0.87 times the
tail current, and for the same output the pair's third harmonic rises. The case held: at every corner
the trim-0 figure is 2.4 dB worse than the default's (ss_cold: -44.5 dBc against -47.0 dBc; tt: -49.0
against -51.4), close to the 2.5 dB of the hand estimate.

Answer: the thd bench runs at trim code 8 and at trim code 0 and reports the worse as ``thd_dbc``, the
figure that the locked row judges; both are printed (``thd_t8_dbc``, ``thd_t0_dbc``). The worst, -44.5
dBc at ss_cold, leaves 4.5 dB to the limit, so I_tail·R_L2 needed no resizing.

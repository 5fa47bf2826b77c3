Crossings and supply sweep
==========================

The sign-off corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, high R and C), ff (85 C, 1.98 V,
low R and C) and the project's own ff_rhigh_cold (ff, -40 C, 1.98 V, high R and C). The crossings
below are the ones those four leave out. Each was run once, outside CI, with the short benches on
the extracted core (atigm_core's layout key in signoff/atigm.toml; the bias generator, C1 and the
sinks schematic) and no mismatch sample: trim, sink, loopgain with the compensation criterion,
startup, and the power-down benches off, wake, sleep, rewake and leak. The crossings were run on
the version with the Schmitt trigger on en and the start-up that senses the loop's current
through a cascoded copy of MP1, at commit e0d8401 for sf_1v62, sf_1v98 and fs_1v62 and at commit
3764977 for the others. The commits between them changed documents and the crossings script only.

Crossings
---------

``make crossings`` runs ``signoff sim crossings/atigm_crossings.toml BENCH --corner CROSSING
--samples 0 -j 2`` for each bench and crossing through ``scripts/crossings.py``, and leaves the
whole output in ``build/crossings/crossings.log``. The configuration includes signoff/atigm.toml and
adds the crossings as corners. The 117 bench runs took 81 min of bench time (sum of the bench runs'
times in ``build/crossings/crossings.tsv``). They ran in six folders at once, with ``--corner`` to
give each folder its crossings, and the six reports were joined into one. The sink bench, four .dc
sweeps of the extracted core, and the rewake bench, 32 transients, took most of it. The results
table is printed by ``python3 scripts/crossings.py tables`` from that report.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Resistors and capacitors
   * - sf, fs
     - sf, fs
     - 27 C
     - typical
   * - ss_rlow
     - ss
     - -40 C
     - low
   * - ff_rhigh
     - ff
     - 85 C
     - high
   * - ss_hot
     - ss
     - 85 C
     - high
   * - ff_cold
     - ff
     - -40 C
     - low
   * - ff_rhigh_cold
     - ff
     - -40 C
     - high

Each runs at 1.62 and 1.98 V (suffix 1v62 and 1v98), except ff_rhigh_cold, whose 1.98 V case is
now a sign-off corner, so only ff_rhigh_cold_1v62 is a crossing. ff_rhigh_cold carries the lowest
loop current of any range, code and corner (100 uS range, code 0), where the earlier start-up stayed
on (design review, P1). The trim bench trims at 27 C and 1.8 V, as the datasheet's procedure does, and reads gm
at the crossing's supply both at 27 C (the column that the gm_trimmed rows judge) and at the
crossing's own temperature (drift from the 27 C trim). The other benches run at the crossing's own
temperature. Ranges are given as the spread over both ranges and the bench's codes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - gm error at 27 C, 100 / 200 uS (%)
     - gm at the crossing's own temperature, 100 / 200 uS (%)
     - Output change 0.4 to 1.4 V (%)
     - Loop-gain peak
     - wp2/wz1
     - Start-up (us)
     - Supply current, en = 0 (nA)
     - Output current, en = 0 (nA)
     - Wake (us)
     - Wake overshoot (%)
     - Sleep (us)
     - Re-wake (us)
     - Re-wake overshoot (%)
     - Start-up leak, largest (%)
   * - sf_1v62
     - 16 to 17
     - -0.84 / 0.21
     - -0.84 / 0.21
     - 0.19 to 0.35
     - 0.474 to 0.649
     - 0.205 to 0.215
     - 0.99 to 1.45
     - 0.075
     - 0.005
     - 2.04 to 2.66
     - 0.00 to 0.01
     - 0.082 to 0.119
     - 0.00 to 2.74
     - 0.00 to 0.31
     - 3.8e-06
   * - sf_1v98
     - 16 to 17
     - -0.46 / 0.42
     - -0.46 / 0.42
     - 0.18 to 0.34
     - 0.474 to 0.649
     - 0.205 to 0.216
     - 0.00
     - 0.095
     - 0.006
     - 1.52 to 1.98
     - 0.00 to 0.01
     - 0.057 to 0.092
     - 0.00 to 2.01
     - 0.00 to 0.39
     - 4.0e-06
   * - fs_1v62
     - 16 to 17
     - -0.84 / -0.01
     - -0.84 / -0.01
     - 0.18 to 0.31
     - 0.466 to 0.650
     - 0.178 to 0.187
     - 0.76 to 1.25
     - 5.455
     - 0.004
     - 2.42 to 3.11
     - 0.00 to 0.01
     - 0.078 to 0.120
     - 0.00 to 3.00
     - 0.00 to 0.21
     - 5.1e-07
   * - fs_1v98
     - 16 to 17
     - -0.49 / 0.19
     - -0.49 / 0.19
     - 0.18 to 0.30
     - 0.467 to 0.650
     - 0.178 to 0.188
     - 0.00
     - 5.700
     - 0.005
     - 1.77 to 2.33
     - 0.00 to 0.01
     - 0.056 to 0.094
     - 0.00 to 2.26
     - 0.00 to 0.27
     - 5.4e-07
   * - ss_rlow_1v62
     - 7 to 8
     - -0.74 / -0.30
     - 2.35 / 4.40
     - 0.16 to 0.32
     - 0.478 to 0.633
     - 0.225 to 0.231
     - 0.82 to 1.16
     - 0.066
     - 0.003
     - 1.79 to 2.30
     - 0.00
     - 0.076 to 0.114
     - 0.00 to 2.43
     - 0.00 to 0.17
     - 2.2e-09
   * - ss_rlow_1v98
     - 7 to 8
     - -0.35 / -0.11
     - 2.85 / 4.67
     - 0.16 to 0.30
     - 0.479 to 0.633
     - 0.225 to 0.232
     - 0.00
     - 0.088
     - 0.003
     - 1.23 to 1.61
     - 0.00 to 0.01
     - 0.049 to 0.081
     - 0.00 to 1.56
     - 0.00 to 0.20
     - 2.4e-09
   * - ff_rhigh_1v62
     - 23
     - 0.25 / -0.36
     - -2.48 / -4.08
     - 0.23 to 0.37
     - 0.459 to 0.651
     - 0.170 to 0.181
     - 0.97 to 1.58
     - 34.192
     - 0.058
     - 2.75 to 3.59
     - 0.00 to 0.01
     - 0.082 to 0.123
     - 0.00 to 3.77
     - 0.00 to 0.40
     - 5.8e-05
   * - ff_rhigh_1v98
     - 23
     - 0.63 / -0.16
     - -2.14 / -3.88
     - 0.23 to 0.35
     - 0.460 to 0.651
     - 0.170 to 0.181
     - 0.00
     - 35.429
     - 0.059
     - 2.08 to 2.77
     - 0.00 to 0.01
     - 0.063 to 0.102
     - 0.00 to 2.91
     - 0.00 to 0.51
     - 6.1e-05
   * - ss_hot_1v62
     - 23
     - 0.25 / -0.47
     - -2.48 / -4.27
     - 0.19 to 0.30
     - 0.467 to 0.659
     - 0.184 to 0.194
     - 1.26 to 1.86
     - 0.941
     - 0.037
     - 2.69 to 3.46
     - 0.00
     - 0.098 to 0.135
     - 0.00 to 3.58
     - 0.00 to 0.34
     - 2.2e-05
   * - ss_hot_1v98
     - 23
     - 0.66 / -0.23
     - -2.13 / -4.05
     - 0.19 to 0.29
     - 0.468 to 0.658
     - 0.185 to 0.194
     - 0.00 to 0.23
     - 0.992
     - 0.038
     - 2.00 to 2.61
     - 0.00
     - 0.071 to 0.112
     - 0.00 to 2.72
     - 0.00 to 0.46
     - 2.3e-05
   * - ff_cold_1v62
     - 8
     - 0.50 / -0.26
     - 3.68 / 4.39
     - 0.19 to 0.39
     - 0.467 to 0.625
     - 0.202 to 0.213
     - 0.49 to 0.83
     - 0.068
     - 0.003
     - 1.66 to 2.16
     - 0.00
     - 0.065 to 0.099
     - 0.00 to 2.30
     - 0.00 to 0.17
     - 1.0e-08
   * - ff_cold_1v98
     - 8
     - 0.86 / -0.07
     - 4.16 / 4.67
     - 0.18 to 0.38
     - 0.468 to 0.626
     - 0.202 to 0.214
     - 0.00
     - 0.088
     - 0.004
     - 1.18 to 1.54
     - 0.00 to 0.01
     - 0.044 to 0.072
     - 0.00 to 1.40
     - 0.00 to 0.23
     - 1.1e-08
   * - ff_rhigh_cold_1v62
     - 23
     - 0.25 / -0.36
     - 3.53 / 4.39
     - 0.23 to 0.44
     - 0.448 to 0.590
     - 0.164 to 0.175
     - 0.90 to 1.43
     - 0.068
     - 0.003
     - 1.96 to 2.68
     - 0.00
     - 0.068 to 0.110
     - 0.00 to 2.91
     - 0.00 to 0.17
     - 1.4e-08

Every row that signoff judged at these crossings was met: trim_reach, iout_swing, loop_gain,
comp_criterion, startup, iq_off, iout_off, wake_us, wake_overshoot, sleep_us, rewake_us,
rewake_overshoot and startup_leak. The en-edge cases came back within 3.77 us at the most
(ff_rhigh_1v62) with at most 0.51 % of overshoot (ff_rhigh_1v98), and the runt on en was ridden out
at every crossing. gm_center was printed as missed at every crossing except sf and fs, because
``signoff sim --corner`` judges each row at the corner it is given, and gm_center reads gm at code
16 before trim. The specification holds that row at tt alone, and the trim reaches each of these
crossings with codes 7 to 23. So 9 of the 117 bench runs count as failed in the script's summary,
all of them trim runs with only gm_center missed. No mismatch sample was run here, so the
gm_trimmed rows were not judged at the crossings.

Supply sweep
------------

``make supply-sweep`` runs ``signoff sim signoff/atigm.toml BENCH --corner CORNER --samples 0 --at
vdd=SUPPLY -j 2`` for start-up, trim and sink at ss (-40 C) and tt, from 1.62 V down to 1.30 V in
40 mV steps, through ``scripts/crossings.py``, and leaves the output in ``build/crossings/supply.log``.
It was run again on this circuit, at commit ae4cfa2 for ss and at commit 33d66e5 for tt (the
commit that lets ``--corner`` pick a corner of the sweep, so that tt ran in a folder of its own
beside ss). The ss part ran in the whole sweep, which was stopped once tt had started in the other
folder; its report lines come from that run's output. A supply holds when signoff reports startup,
trim_reach and iout_swing met there and, for the trim, the gm error at 27 C stays within the
specification's ±4 % (no row judges one sample below the supply range, so the script does).

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - ss start-up (us)
     - ss gm error after trim, 27 C (%)
     - ss gm at -40 C against 27 C target (%)
     - ss output change (%)
     - tt start-up (us)
     - tt gm error after trim (%)
     - tt output change (%)
   * - 1.62
     - 1.18 to 1.70
     - 0.25 / -0.47
     - 3.43 / 4.30
     - 0.19 to 0.36
     - 0.82 to 1.30
     - -0.84 / 0.09
     - 0.18 to 0.33
   * - 1.58
     - 1.41 to 1.93
     - 0.20 / -0.51
     - 3.36 / 4.25
     - 0.19 to 0.36
     - 1.03 to 1.51
     - -0.89 / 0.07
     - 0.18 to 0.33
   * - 1.54
     - 1.65 to 2.18
     - 0.14 / -0.55
     - 3.29 / 4.21
     - 0.19 to 0.36
     - 1.25 to 1.73
     - -0.93 / 0.03
     - 0.19 to 0.34
   * - 1.50
     - 1.91 to 2.45
     - 0.08 / -0.59
     - 3.22 / 4.16
     - 0.19 to 0.36
     - 1.48 to 1.97
     - -0.98 / -0.00
     - 0.19 to 0.34
   * - 1.46
     - 2.20 to 2.76
     - 0.02 / -0.64
     - 3.14 / 4.11
     - 0.19 to 0.37
     - 1.72 to 2.22
     - -1.03 / -0.04
     - 0.19 to 0.34
   * - 1.42
     - 2.60 to 3.18
     - -0.04 / -0.70
     - 3.06 / 4.05
     - 0.19 to 0.37
     - 1.99 to 2.48
     - -1.08 / -0.09
     - 0.19 to 0.34
   * - 1.38
     - 3.07 to 3.69
     - -0.11 / -0.77
     - 2.98 / 3.99
     - 0.19 to 0.37
     - 2.28 to 2.78
     - -1.13 / -0.15
     - 0.19 to 0.34
   * - 1.34
     - 3.65 to 4.30
     - -0.18 / -0.86
     - 2.89 / 3.92
     - 0.19 to 0.37
     - 2.63 to 3.14
     - -1.18 / -0.22
     - 0.19 to 0.35
   * - 1.30
     - 4.38 to 5.05
     - -0.26 / -1.00
     - 2.79 / 3.83
     - 0.20 to 0.37
     - 3.10 to 3.62
     - -1.24 / -0.33
     - 0.19 to 0.35

Start-up, trim reach and the sinks hold down to 1.30 V at ss, -40 C and at tt, where the sweep
stops. At 1.30 V the loop starts within 5.05 us after the end of the ramp at ss and 3.62 us at
tt, against 4.19 us and 2.99 us with the start-up before the cascoded sense (the sweep at commit
27f043b). The earlier start-up, which sensed nb, started within 2.6 us there.

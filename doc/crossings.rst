Crossings and supply sweep
==========================

The sign-off corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, high R and C), ff (85 C, 1.98 V,
low R and C) and the project's own ff_rhigh_cold (ff, -40 C, 1.98 V, high R and C). The crossings
below are the ones those four leave out. Each was run once, outside CI, with the short benches on
the extracted core (atigm_core's layout key in signoff/atigm.toml; the bias generator, C1 and the
sinks schematic) and no mismatch sample: trim, sink, loopgain with the compensation criterion,
startup, and the power-down benches off, wake, sleep, rewake and leak. The crossings were run
again at commit 32c9af0, on the circuit with the bias generator's branches at I_ref/4. They were not
run again after the bias generator, C1 and the sinks were drawn and the sinks' units were split
into two fingers each.

Crossings
---------

``make crossings`` runs ``signoff sim crossings/atigm_crossings.toml BENCH --corner CROSSING
--samples 0 -j 2`` for each bench and crossing through ``scripts/crossings.py``, and leaves the
whole output in ``build/crossings/crossings.log``. The configuration includes signoff/atigm.toml and
adds the crossings as corners. The 117 bench runs took 69 min of bench time (sum of the bench runs'
times in ``build/crossings/crossings.tsv``). They ran in three folders at once, with ``--corner`` to
give each folder its crossings, and the three reports were joined into one. The rewake bench, 32
transients, the sink bench, four .dc sweeps of the extracted core, and the wake bench took most of
it (16, 15 and 13 min). The results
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
     - -0.75 / 0.22
     - -0.75 / 0.22
     - 0.18 to 0.33
     - 0.474 to 0.649
     - 0.208 to 0.220
     - 0.85 to 1.30
     - 0.073
     - 0.005
     - 1.94 to 2.52
     - 0.00
     - 0.076 to 0.112
     - 0.00 to 2.61
     - 0.00 to 0.29
     - 3.8e-06
   * - sf_1v98
     - 16 to 17
     - -0.39 / 0.43
     - -0.39 / 0.43
     - 0.18 to 0.32
     - 0.474 to 0.649
     - 0.209 to 0.220
     - 0.00
     - 0.094
     - 0.006
     - 1.43 to 1.89
     - 0.00 to 0.01
     - 0.054 to 0.086
     - 0.00 to 1.92
     - 0.00 to 0.38
     - 4.0e-06
   * - fs_1v62
     - 16 to 17
     - -0.64 / 0.04
     - -0.64 / 0.04
     - 0.18 to 0.30
     - 0.463 to 0.649
     - 0.180 to 0.192
     - 0.52 to 0.99
     - 4.151
     - 0.004
     - 2.29 to 2.90
     - 0.00 to 0.06
     - 0.071 to 0.112
     - 0.00 to 2.85
     - 0.00 to 1.70
     - 5.1e-07
   * - fs_1v98
     - 16 to 17
     - -0.30 / 0.25
     - -0.30 / 0.25
     - 0.18 to 0.29
     - 0.464 to 0.649
     - 0.181 to 0.192
     - 0.00
     - 4.326
     - 0.005
     - 1.68 to 2.21
     - 0.00 to 0.02
     - 0.052 to 0.087
     - 0.00 to 2.21
     - 0.00 to 0.25
     - 5.4e-07
   * - ss_rlow_1v62
     - 7 to 8
     - -0.63 / -0.29
     - 2.43 / 4.41
     - 0.16 to 0.31
     - 0.474 to 0.630
     - 0.228 to 0.236
     - 0.67 to 1.01
     - 0.066
     - 0.003
     - 1.66 to 2.14
     - 0.00 to 0.06
     - 0.072 to 0.108
     - 0.00 to 2.29
     - 0.00 to 0.47
     - 2.2e-09
   * - ss_rlow_1v98
     - 7 to 8
     - -0.24 / -0.09
     - 2.96 / 4.70
     - 0.15 to 0.29
     - 0.475 to 0.631
     - 0.229 to 0.236
     - 0.00
     - 0.088
     - 0.003
     - 1.15 to 1.52
     - 0.00 to 0.03
     - 0.047 to 0.078
     - 0.00 to 1.50
     - 0.00 to 0.16
     - 2.4e-09
   * - ff_rhigh_1v62
     - 23
     - 0.41 / -0.31
     - -2.30 / -4.04
     - 0.22 to 0.34
     - 0.461 to 0.651
     - 0.173 to 0.184
     - 0.78 to 1.36
     - 26.067
     - 0.057
     - 2.66 to 3.43
     - 0.00
     - 0.075 to 0.115
     - 0.00 to 3.65
     - 0.00 to 0.39
     - 5.8e-05
   * - ff_rhigh_1v98
     - 23
     - 0.77 / -0.11
     - -1.98 / -3.85
     - 0.21 to 0.32
     - 0.461 to 0.651
     - 0.174 to 0.184
     - 0.00
     - 26.921
     - 0.059
     - 2.02 to 2.69
     - 0.00 to 0.01
     - 0.058 to 0.095
     - 0.00 to 2.86
     - 0.00 to 0.51
     - 6.1e-05
   * - ss_hot_1v62
     - 23
     - 0.36 / -0.46
     - -2.34 / -4.26
     - 0.19 to 0.28
     - 0.467 to 0.658
     - 0.187 to 0.197
     - 1.09 to 1.65
     - 0.748
     - 0.037
     - 2.59 to 3.31
     - 0.00
     - 0.088 to 0.130
     - 0.00 to 3.45
     - 0.00 to 0.34
     - 2.2e-05
   * - ss_hot_1v98
     - 23
     - 0.78 / -0.21
     - -2.00 / -4.04
     - 0.18 to 0.27
     - 0.467 to 0.657
     - 0.187 to 0.198
     - 0.00
     - 0.790
     - 0.038
     - 1.93 to 2.52
     - 0.00
     - 0.065 to 0.107
     - 0.00 to 2.65
     - 0.00 to 0.46
     - 2.3e-05
   * - ff_cold_1v62
     - 7 to 8
     - -0.61 / -0.21
     - 2.54 / 4.45
     - 0.18 to 0.37
     - 0.465 to 0.624
     - 0.205 to 0.216
     - 0.32 to 0.68
     - 0.068
     - 0.003
     - 1.52 to 2.00
     - 0.00 to 0.08
     - 0.062 to 0.095
     - 0.00 to 2.17
     - 0.00 to 0.35
     - 1.0e-08
   * - ff_cold_1v98
     - 7 to 8
     - -0.25 / -0.02
     - 3.05 / 4.73
     - 0.18 to 0.36
     - 0.466 to 0.624
     - 0.206 to 0.217
     - 0.00
     - 0.087
     - 0.004
     - 1.09 to 1.47
     - 0.00 to 0.03
     - 0.043 to 0.070
     - 0.00 to 1.36
     - 0.00 to 0.16
     - 1.1e-08
   * - ff_rhigh_cold_1v62
     - 23
     - 0.41 / -0.31
     - 3.66 / 4.45
     - 0.22 to 0.42
     - 0.445 to 0.587
     - 0.166 to 0.177
     - 0.74 to 1.28
     - 0.068
     - 0.003
     - 1.84 to 2.55
     - 0.00 to 0.01
     - 0.067 to 0.101
     - 0.00 to 2.79
     - 0.00 to 0.27
     - 1.4e-08

Every row that signoff judged at these crossings was met: trim_reach, iout_swing, loop_gain,
comp_criterion, startup, iq_off, iout_off, wake_us, wake_overshoot, sleep_us, rewake_us,
rewake_overshoot and startup_leak. The en-edge cases came back within 3.65 us at the most
(ff_rhigh_1v62) with at most 1.70 % of overshoot (fs_1v62), and the runt on en was ridden out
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
It was run again at commit 32c9af0, on the circuit with the bias branches at I_ref/4, as one
``make supply-sweep`` of both corners in a folder of its own. A supply holds when signoff reports startup,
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
     - 1.05 to 1.57
     - 0.36 / -0.46
     - 3.51 / 4.31
     - 0.18 to 0.35
     - 0.65 to 1.11
     - -0.71 / 0.12
     - 0.18 to 0.31
   * - 1.58
     - 1.27 to 1.80
     - 0.31 / -0.49
     - 3.44 / 4.27
     - 0.18 to 0.35
     - 0.85 to 1.31
     - -0.75 / 0.09
     - 0.18 to 0.31
   * - 1.54
     - 1.50 to 2.04
     - 0.25 / -0.53
     - 3.37 / 4.22
     - 0.18 to 0.35
     - 1.07 to 1.53
     - -0.80 / 0.06
     - 0.18 to 0.32
   * - 1.50
     - 1.76 to 2.30
     - 0.19 / -0.58
     - 3.29 / 4.17
     - 0.18 to 0.35
     - 1.30 to 1.76
     - -0.84 / 0.03
     - 0.18 to 0.32
   * - 1.46
     - 2.05 to 2.60
     - 0.13 / -0.63
     - 3.21 / 4.12
     - 0.19 to 0.36
     - 1.54 to 2.01
     - -0.89 / -0.01
     - 0.18 to 0.32
   * - 1.42
     - 2.43 to 3.01
     - 0.07 / -0.68
     - 3.13 / 4.06
     - 0.19 to 0.36
     - 1.80 to 2.27
     - -0.94 / -0.06
     - 0.18 to 0.32
   * - 1.38
     - 2.90 to 3.50
     - 0.00 / -0.76
     - 3.04 / 3.99
     - 0.19 to 0.36
     - 2.09 to 2.57
     - -0.99 / -0.12
     - 0.19 to 0.32
   * - 1.34
     - 3.47 to 4.10
     - -0.07 / -0.85
     - 2.94 / 3.92
     - 0.19 to 0.36
     - 2.44 to 2.91
     - -1.05 / -0.19
     - 0.19 to 0.32
   * - 1.30
     - 4.17 to 4.83
     - -0.15 / -0.99
     - 2.84 / 3.83
     - 0.19 to 0.36
     - 2.89 to 3.38
     - -1.10 / -0.30
     - 0.19 to 0.33

Start-up, trim reach and the sinks hold down to 1.30 V at ss, -40 C and at tt, where the sweep
stops. At 1.30 V the loop starts within 4.83 us after the end of the ramp at ss and 3.38 us at
tt. With the bias branches at I_ref/2 it took 5.05 us and 3.62 us (the sweep at commits ae4cfa2
and 33d66e5), and with the start-up before the cascoded sense 4.19 us and 2.99 us (commit 27f043b).
The earlier start-up, which sensed nb, started within 2.6 us there.

Crossings and supply sweep
==========================

The sign-off corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, high R and C) and ff (85 C, 1.98 V,
low R and C). The crossings below are the ones those three leave out. Each was run once, outside
CI, with the short benches (trim, sink, loopgain with the compensation criterion, startup) on the
extracted core (atigm_core's layout key in signoff/atigm.toml; the bias generator, C1 and the sinks
schematic) and no mismatch sample. These runs were made on the version with the widened PMOS
cascodes (design notes, "MP2's cascode left saturation at ff, 85 C"), in a clean clone.

Crossings
---------

``make crossings`` runs ``signoff sim crossings/atigm_crossings.toml BENCH --corner CROSSING
--samples 0 -j 2`` for each bench and crossing through ``scripts/crossings.py``, and leaves the
whole output in ``build/crossings/crossings.log``. The configuration includes signoff/atigm.toml and
adds the crossings as corners. The 48 bench runs took 19 min 16 s on two cores each, one after
another; the sink bench, four .dc sweeps of the extracted core, took 11 min 13 s of it.
The two results tables are printed by ``python3 scripts/crossings.py tables`` from the reports
that the two targets leave in ``build/crossings/``.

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

Each runs at 1.62 and 1.98 V (suffix 1v62 and 1v98). The trim bench trims at 27 C and 1.8 V, as the
datasheet's procedure does, and reads gm at the crossing's supply both at 27 C (the column that the
gm_trimmed rows judge) and at the crossing's own temperature (drift from the 27 C trim). The other
benches run at the crossing's own temperature. Ranges are given as the spread over both ranges and,
for the loop gain, codes 0 and 31.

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
   * - sf_1v62
     - 16 to 17
     - -0.84 / 0.21
     - -0.84 / 0.21
     - 0.19 to 0.35
     - 0.474 to 0.649
     - 0.212 to 0.224
     - 0.00
   * - sf_1v98
     - 16 to 17
     - -0.46 / 0.42
     - -0.46 / 0.42
     - 0.18 to 0.34
     - 0.474 to 0.649
     - 0.212 to 0.225
     - 0.00
   * - fs_1v62
     - 16 to 17
     - -0.84 / -0.01
     - -0.84 / -0.01
     - 0.18 to 0.31
     - 0.466 to 0.650
     - 0.184 to 0.196
     - 0.00
   * - fs_1v98
     - 16 to 17
     - -0.49 / 0.19
     - -0.49 / 0.19
     - 0.18 to 0.30
     - 0.467 to 0.650
     - 0.185 to 0.196
     - 0.00
   * - ss_rlow_1v62
     - 7 to 8
     - -0.74 / -0.30
     - 2.35 / 4.40
     - 0.16 to 0.32
     - 0.478 to 0.633
     - 0.233 to 0.242
     - 0.00
   * - ss_rlow_1v98
     - 7 to 8
     - -0.35 / -0.11
     - 2.85 / 4.67
     - 0.16 to 0.30
     - 0.479 to 0.633
     - 0.234 to 0.243
     - 0.00
   * - ff_rhigh_1v62
     - 23
     - 0.25 / -0.36
     - -2.48 / -4.08
     - 0.23 to 0.37
     - 0.459 to 0.651
     - 0.176 to 0.186
     - 0.00
   * - ff_rhigh_1v98
     - 23
     - 0.63 / -0.16
     - -2.14 / -3.88
     - 0.23 to 0.35
     - 0.460 to 0.651
     - 0.176 to 0.186
     - 0.00
   * - ss_hot_1v62
     - 23
     - 0.25 / -0.47
     - -2.48 / -4.27
     - 0.19 to 0.30
     - 0.467 to 0.659
     - 0.190 to 0.201
     - 0.12 to 0.51
   * - ss_hot_1v98
     - 23
     - 0.66 / -0.23
     - -2.13 / -4.05
     - 0.19 to 0.29
     - 0.468 to 0.658
     - 0.191 to 0.202
     - 0.00
   * - ff_cold_1v62
     - 8
     - 0.50 / -0.26
     - 3.68 / 4.39
     - 0.19 to 0.39
     - 0.467 to 0.625
     - 0.210 to 0.220
     - 0.00
   * - ff_cold_1v98
     - 8
     - 0.86 / -0.07
     - 4.16 / 4.67
     - 0.18 to 0.38
     - 0.468 to 0.626
     - 0.211 to 0.221
     - 0.00

Every row that signoff judged at these crossings was met: trim_reach, iout_swing, loop_gain,
comp_criterion and startup. gm_center was printed as missed at every crossing except sf and fs,
because ``signoff sim --corner`` judges each row at the corner it is given, and gm_center reads gm
at code 16 before trim (+12.0 to +13.4 % at ss_rlow and ff_cold, -11.0 to -11.4 % at ff_rhigh and
ss_hot). The specification holds that row at tt alone, and the trim reaches each of these
crossings with codes 7 to 23. The gm at the crossing's own temperature is the drift from a 27 C
trim and stays within the specification's ±10 % (largest +4.7 % at ss_rlow_1v98 and
ff_cold_1v98 and -4.3 % at ss_hot_1v62, all in the 200 uS range). No mismatch sample was run here,
so the gm_trimmed rows were not judged at the crossings.

Supply sweep
------------

``make supply-sweep`` runs ``signoff sim signoff/atigm.toml BENCH --corner CORNER --samples 0 --at
vdd=SUPPLY -j 2`` for start-up, trim and sink at ss (-40 C) and tt, from 1.62 V down to 1.30 V in
40 mV steps, through ``scripts/crossings.py``, and leaves the output in ``build/crossings/supply.log``.
Both targets, run one after the other in a clean clone with its set-up, took 50 min 14 s, of which
the crossings' bench runs took 19 min 16 s and the sweep's 54 bench runs most of the rest. A supply holds when signoff reports startup, trim_reach and iout_swing met
there and, for the trim, the gm error at 27 C stays within the specification's ±4 % (no row judges
one sample below the supply range, so the script does).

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
     - 0.00 to 0.19
     - 0.25 / -0.47
     - 3.43 / 4.30
     - 0.19 to 0.36
     - 0.00
     - -0.84 / 0.09
     - 0.18 to 0.33
   * - 1.58
     - 0.00 to 0.40
     - 0.20 / -0.51
     - 3.36 / 4.25
     - 0.19 to 0.36
     - 0.00
     - -0.89 / 0.07
     - 0.18 to 0.33
   * - 1.54
     - 0.00 to 0.62
     - 0.14 / -0.55
     - 3.29 / 4.21
     - 0.19 to 0.36
     - 0.00 to 0.22
     - -0.93 / 0.03
     - 0.19 to 0.34
   * - 1.50
     - 0.20 to 0.84
     - 0.08 / -0.59
     - 3.22 / 4.16
     - 0.19 to 0.36
     - 0.18 to 0.45
     - -0.98 / -0.00
     - 0.19 to 0.34
   * - 1.46
     - 1.07 to 50.00 (fails)
     - 0.02 / -0.64
     - 3.14 / 4.11
     - 0.19 to 0.37
     - 0.40 to 0.67
     - -1.03 / -0.04
     - 0.19 to 0.34
   * - 1.42
     - 1.17 to 1.36
     - -0.04 / -0.70
     - 3.06 / 4.05
     - 0.19 to 0.37
     - 0.63 to 0.90
     - -1.08 / -0.09
     - 0.19 to 0.34
   * - 1.38
     - 1.62 to 50.00 (fails)
     - -0.11 / -0.77
     - 2.98 / 3.99
     - 0.19 to 0.37
     - 0.86 to 1.14
     - -1.13 / -0.15
     - 0.19 to 0.34
   * - 1.34
     - 1.95 to 2.13
     - -0.18 / -0.86
     - 2.89 / 3.92
     - 0.19 to 0.37
     - 1.11 to 1.40
     - -1.18 / -0.22
     - 0.19 to 0.35
   * - 1.30
     - 2.34 to 2.69
     - -0.26 / -1.00
     - 2.79 / 3.83
     - 0.20 to 0.37
     - 1.38 to 1.67
     - -1.24 / -0.33
     - 0.19 to 0.35

The trim and the sinks hold at every supply of the sweep, at both corners, so their lowest supply is
1.30 V or below (the sweep stops there). At tt start-up holds down to 1.30 V as well. At ss and
-40 C start-up held down to 1.50 V and failed at 1.46 V and at 1.38 V, where the 100 uS range ended
more than 0.5 % away from its operating point 50 us after the ramp, which the settle measurement
prints as the whole 50 us. It held at 1.42, 1.34 and 1.30 V. Before the PMOS cascodes were widened
the same sweep failed only at 1.42 V (schematic with estimated wire loads).

The cause was the simulator's tolerance, not the circuit (design notes, "Start-up's settle check
read the simulator's tolerance"). At ss, -40 C and 1.46 V every node of the core, the bias
generator and the sink sat within a few microvolts of its operating point from 12 us on, while the
current through the output's 0 V probe crept by 0.6 % (scratch copy of the startup bench saving
those nodes). With ``.option reltol=1e-5`` in the startup and iq decks the same run stays within
0.02 % of the operating point. With that fix the start-up column was run again, by

``signoff sim signoff/atigm.toml startup --corner CORNER --samples 0 -j 2 --at
vdd=1.62,1.58,1.54,1.50,1.46,1.42,1.38,1.34,1.30``

for CORNER ss and tt (extracted core), and start-up now holds at every supply of the sweep at both
corners:

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - ss start-up (us)
     - tt start-up (us)
   * - 1.62
     - 0.00 to 0.19
     - 0.00
   * - 1.58
     - 0.00 to 0.40
     - 0.00
   * - 1.54
     - 0.00 to 0.62
     - 0.00 to 0.22
   * - 1.50
     - 0.20 to 0.84
     - 0.18 to 0.45
   * - 1.46
     - 0.63 to 1.07
     - 0.40 to 0.68
   * - 1.42
     - 1.14 to 1.32
     - 0.63 to 0.91
   * - 1.38
     - 1.62
     - 0.86 to 1.15
   * - 1.34
     - 1.96 to 2.08
     - 1.11 to 1.40
   * - 1.30
     - 2.34 to 2.56
     - 1.38 to 1.67

The lowest supply at which start-up, trim reach and the sinks hold is therefore 1.30 V or below at
ss, -40 C and at tt, where the sweep stops. The design review saw the ss, -40 C loop start only once
a ramping supply passed about 1.49 V; here the ramp ends at the supply itself, and the loop still
starts within 2.6 us after it at 1.30 V.

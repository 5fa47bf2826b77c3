Design notes
============

Each entry is a design failure met while building Atigm, with its cause and the fix.

Loop PMOS out of headroom with pfet_01v8
----------------------------------------

The first look-up for the loop mirror used pfet_01v8 at L = 2 um. At ss and -40 C it needs
|VGS| of about 1.4 V for about 0.13 uA/um (``python3 scripts/gmid.py --show pfet_01v8 2 12``
gives 1.30 V at gm/ID 12), so at 1.62 V the diode node pg sits near 0.25 V. That leaves no
room under pd for R_B (about 0.1 V), M2 and its cascode, which need about 0.3 V with margin.
The loop PMOS and every PMOS copy on pg use pfet_01v8_lvt instead, which needs about 0.88 V
at the same corner and gm/ID 10.

Block decks read the kit's sizes in metres
------------------------------------------

The first block decks, run with plain ``ngspice -b``, gave no operating point at all. Without
``set ngbehavior=hsa`` ngspice takes the kit's W and L in metres, and the start-up pull-up at
L = 20 failed the model's range check. ``scripts/block.py`` now writes the kit's includes and a
``.spiceinit`` with the same settings that signoff uses, and every block deck runs through it.

Longer PMOS cascodes took the margin of MP1
-------------------------------------------

MP1c and MP2c went from L = 1 to L = 2 to cut the supply sensitivity (gm change 0.52 % to 0.34 %
at tt, ``signoff sim signoff/atigm.toml supply --corner tt``). That raised their VSG and squeezed
the vcp drop, leaving MP1 only 37 mV above saturation at ss, -40 C and 1.45 V
(``python3 scripts/block.py benches/block/margins.sp ss``). The triode device under the vcp diode went from W = 2 to 1.5 um, which gives
75 mV. Its NMOS counterpart under vcn went from 1.9 to 2.0 um to balance M1 against M2's cascode.

Loop gain read 200 at the pd-pg break
-------------------------------------

The first loop-gain runs (``signoff sim signoff/atigm.toml loopgain --corner tt``, with bench-only
biases and then with the bias generator) printed peaks of 200 to 980 with a healthy, stable loop. The Tian probe
sat between pd and pg while MP2's gate was on pg, so the probe also opened MP2's own diode, whose
load is a cascode of very high impedance. The return ratio at that break is the diode's, not the
constant-gm loop's. MP2's gate now sits on its drain inside the loop, so pd is the diode node and
pg carries only the gates of MP1, the bias copies, the start-up injector and C1. The same probe
then reads 0.45 to 0.65 at tt (same command).

C1 is not what keeps the loop stable
------------------------------------

With C1 cut to a tenth, the loop-gain peak rises only from 0.70 to 0.80 at ff (the c1_tenth
fault run of ``signoff run``), and a scratch run at tt with C1 nearly removed (and bench-only
biases in place of the bias generator) stayed near its low-frequency value of about 0.6.
The M1 and M2 units are 60 um2 each for matching, so the five of them put about 2.5 pF on nb
(an estimate from the gate area). The pole gm1/C2 at nb then sits near the zero 1/(R_B Cp) of the
3 pF parasitic, and the gain rises little above its DC value. The slides' criterion (Current Mirror, "Stability of Constant gm
Bias (Cont.)") names this pole p3, and the loop is unstable only when both p2 and p3 lie above p1.
C1 stays at 10.8 pF, which meets C1 >= gm3 R Cp on its own, but the planted C1 fault is not caught.

MP2's cascode leaves saturation at ff, 85 C
-------------------------------------------

At ff and 85 C, MP2c sits 0.10 to 0.11 V below saturation in the 200 uS range, at 1.98 V and at
1.62 V alike (``python3 scripts/block.py benches/block/margins.sp ff`` and ``ff_hot_low``). MP2 has only 0.58 V of gate
drive against its own drain drop and the 0.31 V that MP2c needs. The mirror then splits MP1 and
MP2 currents by about 0.6 %, which the 27 C trim removes. Only wider MP1 and MP2 would fix it, so
it is left for the corner closure.

Failure messages read as figures
--------------------------------

signoff takes any line shaped like ``name = value`` on a bench's output as a figure. The first
measurement scripts quoted ngspice lines and netlist parameters (``w=7.5``) in their error
messages, and a traceback quotes source lines full of assignments, so a failing measurement could
print a figure after all. Every entry point now goes through ``measure.cli.run``, which turns each
``=`` into ``: `` and exits 1, and the tests check each failure for lines of that shape.

Reading the compensation criterion from the probe
-------------------------------------------------

The specification's criterion, wp2 at or below wz1 with 3 pF across R_B, is printed by the loopgain
bench as ``wp2_over_wz1 = gm R_B Cb / C_node`` for both ranges at codes 0 and 31
(``measure/criterion.py``). gm is MP2's own ``@m[gm]`` at the operating point, since MP2 is the
diode on the mirror node. R_B is v(rb) over the sum of the four M2 units' drain currents, so the
switches and the fixed part count as they are biased. Cb is read from the bench's own 3 pF
capacitor. The bench writes these four values just before each pair of AC runs.

C_node has to be everything on pd and pg together, and it is read from the Tian probe's two AC
runs. The probe sits in the wire from pd to pg, so the runs give the admittance of each side of the
break on its own: Yy = i(vi)/v(pg) is the pg side (C1, MP1 and the bias copies' gates, the start-up
injector, wiring), and KCL at pd in both runs gives the pd side Yx (MP2's diode, the drains of MP2c
and M2's cascode) with the loop's transfer from pg to pd split out. We take C_node as the mean of
Im(Yx + Yy)/w from a decade below wz1 up to wz1, because wp2 has to lie there for the criterion to
hold. The reading fails when Im(Y)/w moves more than 5 % across that band, when the band holds fewer
than five points, and when M2 carries under 1 uA (the zero-current state would read a ratio near 0).

Splitting the sides matters. The node admittance with the loop closed, Im(1/v(pd))/w of the current
run, moves from 11.1 to 12.2 pF between 1 and 10 MHz (tt, range 0, code 0), because the loop's
transfer through nb has its own phase there. Yx and Yy summed stay within 0.3 % of 11.64 pF from
1 Hz to about 30 MHz at the same point, and rise only above 100 MHz, where MP2c no longer shields MP2's gate-drain
capacitance. The test deck ``tests/cases/criterion_node.sp`` holds two nodes of 10 pF each behind
loops with a pole at 8 MHz, where the closed-node reading is 8 to 12 pF and the split reads 10.0 pF.

The reading sees the C1 that is there. With C1 at its nominal six plates the node holds 11.64 pF
(tt, range 0, code 0), and with the c1_tenth fault applied to a copy it holds 1.88 pF, a difference
of 9.77 pF, which is nine tenths of 10.85 pF. gm from the operating point (66.1 uS) is 5 % above
the real part of Yx at low frequency (62.6 uS), so the criterion errs on the safe side. In the runs
below (``signoff sim signoff/atigm.toml loopgain --corner CORNER -j 2``, schematic) the criterion
holds with a factor of four to spare, and the fault fails it at every corner. The columns are
range 0 code 0, range 0 code 31, range 1 code 0 and range 1 code 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - wp2/wz1
     - C_node (pF)
     - Loop-gain peak
     - wp2/wz1 with C1 at a tenth
   * - tt
     - 0.204, 0.201, 0.201, 0.214
     - 11.64, 11.74, 11.78, 11.95
     - 0.448, 0.519, 0.553, 0.650
     - 1.267, 1.197, 1.176, 1.174
   * - ss
     - 0.190, 0.189, 0.189, 0.193
     - 12.91, 12.98, 13.02, 13.17
     - 0.426, 0.487, 0.515, 0.596
     - 1.233, 1.193, 1.175, 1.131
   * - ff
     - 0.226, 0.220, 0.220, 0.246
     - 10.46, 10.61, 10.70, 11.07
     - 0.470, 0.554, 0.596, 0.696
     - 1.317, 1.200, 1.160, 1.132

The fault column comes from the same command in a copy of the project with
``tests/faults/c1_tenth.patch`` applied. With C1 at a tenth the loop-gain peak still reads at most
0.80 (ff), so that fault stays a listed miss against loop_gain and is caught by comp_criterion.

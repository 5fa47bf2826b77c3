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

Resistor units need 0.84 um between their implants
--------------------------------------------------

The first layout overlapped the guard rings of neighbouring units in a row, as it does for the
MOS rows. The kit's KLayout deck then found 264 violations of rpm.2 (``signoff run
signoff/atigm_core.toml --only drc,lvs``): the poly-resistor implant of each unit reaches 0.58 um
beyond its body, so shared rings leave only 0.73 um between implants. The units now keep their own
rings, 0.6 um apart, and only identical MOS devices share theirs.

Gate pad of the fingered trim switches
--------------------------------------

The trim switches are drawn as eight fingers of L = 0.15 um, whose gate contacts alternate top and
bottom and are joined on met1 around the right-hand side. A 0.33 um pad for the via on the top gate
bar stuck out 0.05 um below the bar and came within 0.11 um of the source and drain strips, which
both decks flagged as met1 spacing (m1.2 and met1.2, same command). The pad now sits 0.05 um higher,
flush with the bottom of the bar.

The res_high_po_5p73 unit read 3 % high
---------------------------------------

The layout's generator makes a 5.73 um wide res_high_po a res_high_po_5p73, so the trim array was
typed out with that device. The first cut took its unit length from the model's head and sheet
values (rcon 68.05 ohm, rsheet 56.46 ohm per um), which gave l = 1.77 um for the 167.8 ohm unit. At
tt the model adds its variation terms to both, and the unit came out at 173 ohm, so gm_center at
code 16 fell to -3.99 % in the 200 uS range and -3.24 % in the 100 uS range (``signoff sim
signoff/atigm.toml trim --corner tt``, schematic). The head and body per um are now fitted to two
ngspice runs at tt (72.77 ohm and 56.63 ohm per um), which puts string A at l = 1.68 um and string
B at 1.15 um. The same command then gives -1.41 % in the 200 uS range and -0.67 % in the 100 uS
range.

Signoff prints a figure of both ranges as one span, so the ranges of these four figures were
taken from the bench's own output, which prints the 100 uS range first. With the model's head
and sheet values put back into scripts/rtrim.py on a scratch copy of the circuit with the en pin, the same
command at tt with ``--samples 0`` printed gm_mid_error_pct -3.22 % for the 100 uS range and
-3.96 % for the 200 uS range, the same order as above.

Schematic-only faults and the extracted core
--------------------------------------------

Once atigm_core got its layout key, every bench of signoff/atigm.toml simulates the netlist
extracted from the GDS, and a patch to spice/atigm_startup.spice alone no longer reaches the
simulation. With the startup_injector_drain patch applied to a scratch copy, the startup bench
still settled at once (``signoff sim signoff/atigm.toml startup --corner tt``). The patch now makes
the same slip in layout/atigm_core.py, and its fault entry remakes the GDS with ``make layout``.
The bench then reads 50 us, a miss of the startup row. A fault inside the core must change both
views from now on.

A fault patch stopped applying after an edit beside it
------------------------------------------------------

The commit that widened the PMOS cascodes also reworded the comment on the row of MP1 and MP2 in
layout/atigm_core.py, which was the last context line of the startup_injector_drain patch's layout
hunk. ``git apply --check tests/faults/startup_injector_drain.patch`` then failed, so signoff's
fault run could not have planted it. The patch was made again
from the current files. Every edit to the layout script near the start-up row or an R_B segment
needs ``git apply --check`` on both layout patches before it is committed.

The trim from the test access
-----------------------------

The trim bench now chooses each range's code from what a tester reads at tst, tg and td, and
M1's @m[gm] only judges the result. The tester sits in the bench deck: tst is a logic level
through 1 kOhm, tg is a 1 GOhm voltmeter with tst at 1 and a voltage source with tst at 0, and
td is a source at 1 V whose current is read. ``measure/tester.py`` rounds every reading to the
instrument's resolution, and ngspice runs the same arithmetic in its control section. A binary
search over the codes (gm rises with the code) keeps the two codes around the target and picks the
nearer. The figures below come from ``signoff sim signoff/atigm.toml trim --corner tt -j 2`` and
from ``python3 scripts/trim_check.py`` on the 30 tt samples of that run (schematic).

**The replica reads gm 1.7 % low.** The first trim from the tester left M1 about 1.7 % above
100 uS. With mismatch off and ideal instruments the tester's gm is below M1's @m[gm] by 1.66 % in
the 100 uS range and 0.92 % in the 200 uS range at tt (1.56 and 0.87 % at ss, 1.75 and 0.96 % at
ff, all at 27 C). MR's cascode MRc holds MR's drain only as well as its own transconductance
allows. When the step raises MR's current, MR's drain falls by the current over gm of MRc, and
MR's output conductance takes back gds/gm of that current. At tt, code 16, gds of MR is 2.95 uS
and gm plus gmbs of MRc is 168 uS, which gives 1.75 %. M1 sits at 0.18 V of drain voltage, close
to saturation, so its gds is large, and MR must stay an exact copy of M1. The fix is in the
procedure. The tester trims each range to a tester gm of 98.3 uS and 198.2 uS. What is left is
the spread of this ratio over process, within 0.1 %.

**The plain procedure depends on the voltmeter's offset.** gm rises by 0.79 % per mV of gate
voltage in the 100 uS range and 0.35 % per mV in the 200 uS range (the mean shift of the 30 tt
samples when the voltmeter reads 1 mV high), not the 2 to 3 % that the inversion level suggested.
A plain V0 +- 5 mV step therefore needs the voltmeter to agree with the source within about
0.1 mV. With a 1 mV offset it moved M1's gm after trim by -0.79 % on average and changed the code in 15 of
30 samples (7 of 30 in the 200 uS range). The bench uses the matched procedure instead. The tester
first moves tg until the td current equals the one read with tst at 1, and steps around that
point. Only the ammeter then decides where the step is taken, and the same ammeter reads both
currents, so its offset cancels. The bench keeps a 1 mV voltmeter offset in its tester model to
show that the result does not depend on it.

**Binary search.** On the 30 tt samples the binary search and the full search over 32 codes chose
the same code in every sample and range. A trim run takes about 3.4 s of CPU time (60 operating
points), as the old search over 64 did.

Datasheet trim procedure
------------------------

Trim at 27 C and vdd = 1.8 V, in each range separately, with rng set to that range. Hold td at
1 V with a source that measures its current, and keep every step below for each code visited:

1. Set the trim pins to the code. Set tst = 1, and read V0 at tg with a voltmeter of at least
   1 GOhm input resistance, and read I0 at td.
2. Set tst = 0. Force tg at V0 - 5 mV, V0 + 5 mV and V0, reading the td current at each. The
   first two give the slope S, and the third gives I.
3. Force tg at V1 = V0 + (I0 - I)/S, then at V1 - 5 mV and V1 + 5 mV. gm is the difference of the
   td currents at the last two over 10 mV.
4. Start at code 16. While codes remain between the last code below the target and the first at
   or above it, go halfway between them. gm rises with the code. Keep the nearer of the two, and
   on a tie the code nearer 16. The tester's target is 98.3 uS for the 100 uS range and 198.2 uS
   for the 200 uS range.

Afterwards tst, tg and td return to vss.

The procedure needs these instruments:

.. list-table::
   :header-rows: 1

   * - Instrument
     - Requirement
     - Error it adds to gm
   * - Ammeter on td
     - 1 nA resolution, gain within 0.1 %
     - up to 0.10 % (sigma 0.04 %) at 100 uS, up to 0.04 % (sigma 0.02 %) at 200 uS, from the
       resolution. The gain error adds itself
   * - Source on tg
     - 50 uV resolution, the 10 mV step within 10 uV
     - 0.1 % for 10 uV of step error
   * - Voltmeter on tg
     - 0.1 mV resolution, input at least 1 GOhm, offset against the source up to 1 mV
     - none seen with the matched procedure, which removes the offset. The bench models the
       1 GOhm input behind the switch

The resolution figures compare the bench's tester model (0.1 mV voltmeter with a 1 mV offset,
50 uV source, 1 nA ammeter) with ideal instruments on the 30 tt samples
(``python3 scripts/trim_check.py``). Both chose the same codes in every sample. The replica's own
error against M1 has a sigma of 0.375 % in the 100 uS range and 0.18 % in the 200 uS range at tt
(0.385 and 0.184 % at ss, 0.373 and 0.18 % at ff, 30 samples each), on the schematic. On the
extracted core, with the cascodes widened, the same figures are 0.535 and 0.248 % at tt, 0.526 and
0.253 % at ss and 0.525 and 0.254 % at ff (``signoff sim signoff/atigm.toml trim --corner
CORNER``), and these are the datasheet's budget for the replica. The layout draws each unit as two
7.5 um fingers, each with its own mismatch draw, where the schematic has one 15 um device; why
that reads about 40 % larger has not been run down. The trimmed-gm rows hold with it (3 sigma at
most 2.61 % at ss on the extracted core).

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
range 0 code 0, range 0 code 31, range 1 code 0 and range 1 code 31. These runs were made before the PMOS
cascodes were widened (the note on MP2's cascode below). The figures after the change, on the
extracted core, are in the results table of the README.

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

The criterion read device names that extraction renumbers
--------------------------------------------------------

The first loopgain bench was a plain deck that read ``@m.xdut.xcore.xloop.xmp2...[gm]`` and the
drain currents of M2's four units by their schematic names. Extraction renumbers devices and
splits them into fingers, so once atigm_core got its layout key those names no longer existed in
the netlist that every bench simulates. The bench is now a command bench, ``benches/loopgain.py``, with its circuit in
``benches/loopgain.spice``. It finds every finger of MP2 (PMOS, gate pd, source vdd) and of M2
(NMOS, gate nb, source or drain rb) inside the core by their nets (``measure.criterion.locate``),
sums gm and drain current over them, and fails when either is missing. The tests read a small core
netlist written as extraction writes it, with fingers, swapped drains and sources and other
devices on nb (``tests/cases/criterion_core.spice``), and one without the diode, which must fail.

MP2's cascode left saturation at ff, 85 C
-----------------------------------------

At ff and 85 C in the 200 uS range MP2c sat 0.10 to 0.11 V below its BSIM vdsat at code 16 and
up to 0.21 V below at code 31 (``python3 scripts/block.py benches/block/margins.sp ff``, with MP1c
and MP2c at W = 40 um). vdsat is the right test there: the loop PMOS run at gm/ID of about 6.3, in
strong inversion, and MP2c's gm/gds was 2.0 against 41 for MP1c at the same current (scratch copy
of the margins deck printing gm, gds, vds and vdsat, ff, 1.62 V). MP2c was in triode, and the
mirror split the currents of MP1 and MP2 by about 0.6 %.

The cause is the wide-swing constraint of MP2's own diode. MP2c's source-drain voltage is MP2's VSG
less MP2's VSD, so both are saturated only while VSG(MP2) exceeds vdsat(MP2) plus vdsat(MP2c). At
ff and 85 C the lvt threshold drops to 0.27 V while the 200 uS range carries 35 uA at code 16, so
VSG(MP2) was 0.579 V against 0.293 + 0.307 = 0.600 V. The vcp self-cascode only shares that voltage
between MP2 and MP2c, and cannot make both saturated at once. Wider MP1 and MP2 do not help either,
because they lower VSG(MP2) as much as its vdsat. A scan of the vcp generator alone (xmpt 20 to
40 um, xmpb 1.0 to 2.0 um) moved MP2c's worst margin at ff from -0.37 to -0.09 V but took MP1 and
MP2 at ss, -40 C and 1.45 V from 84 mV down to 13 mV.

The fix is the cascodes' own vdsat. MP1c and MP2c went to W = 200 um at L = 2 um, five times MP1,
which takes their vdsat down by more than 0.1 V at that current. Their bias copies keep the
density of the devices they copy: xmpt and xmpoc went to 100 um, and the triode device xmpb under
the vcp diode to 2.6 um, which shares VSG(MP2) between MP2 and MP2c at ff and still leaves MP1 and
MP2 at 57 mV or more at ss, -40 C and 1.45 V. The layout draws MP1c and MP2c as one interdigitated
row of 20 um fingers beside MP1 and MP2. The table below gives the margins after the fix: MP2c now
keeps 49 mV at ff at code 16 and 281 mV or more at tt. On the extracted core the mirror node
holds 11.7 to 12.0 pF at tt, against 11.6 to 12.0 pF on the schematic before the change, and the
compensation criterion reads 0.20 to 0.21 (``signoff sim signoff/atigm.toml loopgain --corner
tt``).

Saturation margins at the three corners
---------------------------------------

Each figure is the worst vds - vdsat in mV, with the point where it falls (range, code, supply),
over both ranges, the supplies 1.62 and 1.98 V, and the codes of the margins deck (3, 7, 11, 12,
16, 19, 20, 23, 26 and 31) that bracket the codes the trim picked over its 30 mismatch samples on
the extracted core: 12 to 20 at tt, 19 to 26 at ss and 3 to 11 at ff (``signoff sim
signoff/atigm.toml trim --corner CORNER --samples 30 --at vdd=1.8``, run on the circuit with the
bias branches at I_ref/2). On the circuit of this table the same command picked 12 to 18 at tt, 19
to 25 at ss and 3 to 10 at ff (run TS of the datasheet, at commit ac867af), inside those windows. The column "ss at 1.45 V" adds that
supply, the plan's headroom point. The triode halves of the self-cascodes (xmnb, xmpb and xmsb, and the upper devices xmnbb, xmpbb
and xmsbb that the deck does not list) and the start-up devices are below vdsat by design or off,
and are left out.

The table is for the bias branches at I_ref/4. Commands, on the schematic:
``python3 scripts/block.py benches/block/margins.sp CORNER`` for CORNER tt, ss and ff, then
``python3 -m measure.margins --skip xcasbias.xmnb,xcasbias.xmpb,xcasbias.xmsb,xcore.xstartup.xmip,xcore.xstartup.xmic --vdd-min 1.6 build/block/margins_tt/run.log:12-20 build/block/margins_ss/run.log:19-26 build/block/margins_ff/run.log:3-11``,
and once more on ``build/block/margins_ss/run.log:19-26`` without --vdd-min for the 1.45 V column.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss
     - ss at 1.45 V
     - ff
   * - M1
     - 54 (r0, 12, 1.62 V)
     - 52 (r0, 19, 1.62 V)
     - 51 (r0, 19, 1.45 V)
     - 55 (r0, 3, 1.62 V)
   * - M1c
     - 327 (r1, 20, 1.98 V)
     - 449 (r1, 26, 1.98 V)
     - 449 (r1, 26, 1.98 V)
     - 223 (r1, 11, 1.98 V)
   * - M2 (unit a)
     - 91 (r0, 12, 1.62 V)
     - 79 (r0, 19, 1.62 V)
     - 77 (r0, 19, 1.45 V)
     - 103 (r0, 3, 1.62 V)
   * - M2c (unit a)
     - 463 (r1, 20, 1.62 V)
     - 419 (r1, 26, 1.62 V)
     - 252 (r1, 26, 1.45 V)
     - 512 (r1, 11, 1.62 V)
   * - MP1
     - 60 (r0, 12, 1.62 V)
     - 53 (r0, 19, 1.62 V)
     - 51 (r0, 19, 1.45 V)
     - 66 (r0, 3, 1.62 V)
   * - MP1c
     - 444 (r1, 20, 1.62 V)
     - 537 (r1, 26, 1.62 V)
     - 369 (r1, 26, 1.45 V)
     - 360 (r1, 11, 1.62 V)
   * - MP2
     - 57 (r0, 12, 1.62 V)
     - 52 (r0, 19, 1.62 V)
     - 51 (r0, 19, 1.45 V)
     - 61 (r0, 3, 1.62 V)
   * - MP2c
     - 290 (r1, 20, 1.98 V)
     - 547 (r1, 26, 1.98 V)
     - 547 (r1, 26, 1.98 V)
     - 56 (r1, 11, 1.98 V)
   * - xmnt (vcn diode)
     - 577 (r0, 12, 1.62 V)
     - 641 (r0, 19, 1.62 V)
     - 641 (r0, 19, 1.45 V)
     - 525 (r0, 3, 1.62 V)
   * - xmnp (vcp sink)
     - 505 (r1, 20, 1.62 V)
     - 466 (r1, 26, 1.62 V)
     - 297 (r1, 26, 1.45 V)
     - 546 (r1, 11, 1.62 V)
   * - xmpn (vcn source)
     - 325 (r1, 20, 1.62 V)
     - 446 (r1, 26, 1.62 V)
     - 279 (r1, 26, 1.45 V)
     - 221 (r1, 11, 1.62 V)
   * - xmpt (vcp diode)
     - 431 (r0, 12, 1.62 V)
     - 646 (r0, 19, 1.62 V)
     - 645 (r0, 19, 1.45 V)
     - 241 (r0, 3, 1.62 V)
   * - xmps (vcs source)
     - 501 (r1, 20, 1.62 V)
     - 566 (r1, 26, 1.62 V)
     - 397 (r1, 26, 1.45 V)
     - 446 (r1, 11, 1.62 V)
   * - xmst (vcs diode)
     - 554 (r0, 12, 1.62 V)
     - 622 (r0, 19, 1.62 V)
     - 621 (r0, 19, 1.45 V)
     - 497 (r0, 3, 1.62 V)
   * - xmpo (nbo source)
     - 62 (r0, 12, 1.62 V)
     - 55 (r0, 19, 1.62 V)
     - 53 (r0, 19, 1.45 V)
     - 67 (r0, 3, 1.62 V)
   * - xmpoc (nbo cascode)
     - 546 (r1, 20, 1.62 V)
     - 610 (r1, 26, 1.62 V)
     - 442 (r1, 26, 1.45 V)
     - 488 (r1, 11, 1.62 V)
   * - xmoc (nbo cascode)
     - 371 (r1, 20, 1.98 V)
     - 473 (r1, 26, 1.98 V)
     - 473 (r1, 26, 1.98 V)
     - 286 (r1, 11, 1.98 V)
   * - xmob (nbo diode)
     - 52 (r0, 12, 1.62 V)
     - 56 (r0, 19, 1.62 V)
     - 55 (r0, 19, 1.45 V)
     - 50 (r0, 3, 1.62 V)
   * - sink bottom
     - 55 (r0, 12, 1.62 V)
     - 58 (r0, 19, 1.62 V)
     - 56 (r0, 19, 1.45 V)
     - 53 (r0, 3, 1.62 V)
   * - sink cascode
     - 631 (r1, 20, 1.62 V)
     - 541 (r1, 26, 1.62 V)
     - 372 (r1, 26, 1.45 V)
     - 720 (r1, 11, 1.62 V)

Every loop and bias device keeps 50 mV or more at the codes the trim reaches, at every corner and
supply of the specification and at ss, 1.45 V. The smallest are the devices that run at the edge
by design: M1, MP1 and MP2 at 51 mV (ss, 1.45 V), xmob at 50 mV (ff, code 3) and the sink bottom
at 53 mV. The same deck and windows on the bias branches at I_ref/2 gave figures within 9 mV of
these for every device below 120 mV (and within 17 mV for the rest), with a least of 46 mV (xmob,
ff, code 3) and 49 mV for M1 at ss, 1.45 V.

The branches went to I_ref/4 with every diode and copy at a quarter of the device it copies (a
half for the sink units), so the densities stay those of the loop. The triode devices could not
simply be halved. One device at half the width (xmnb w=1 l=4, xmpb w=1.3 l=1, xmsb w=0.75 l=1)
moved vcn up and vcp up, so M1 gained 7 to 16 mV while MP1 and MP2 fell to 36 mV at ss, 1.45 V.
A narrower xmpb (1.15 um) brought MP1 back only to 45 mV and took MP2c at ff down to 43 mV, and
the I_ref/2 widths at twice the length left M1 at 42 mV and xmob at 27 mV. Each triode bottom is now
two of its I_ref/2 device in series, which keeps the geometry and the drop per unit current of the
device that set these margins.

Code 31 at ff is reached only by the loop-gain bench, never by a trimmed part. There, in the 200 uS
range at 68 uA, MP1c keeps 11 mV, MP2c 4 mV and xmpn falls 135 mV below saturation (same command,
ff run, codes 31 to 31, --vdd-min 1.6). The loop gain still meets its row there, with a peak of
0.694 over both ranges at codes 0 and 31 (``signoff sim signoff/atigm.toml loopgain --corner ff``).

Start-up's settle check read the simulator's tolerance
------------------------------------------------------

The supply sweep (``make supply-sweep``, doc/crossings.rst) first failed start-up at ss, -40 C and
1.42 V, on the schematic before the PMOS cascodes were widened: the 100 uS range reached 1 % of its
final current 1.1 us after the ramp, then crept on and ended 0.52 % above its operating point at
60 us, outside the settle measurement's 0.5 %. After the cascodes were widened, on the extracted
core, the sweep failed at 1.46 V and 1.38 V and held at 1.42 V, a pattern no circuit node explains.

A scratch copy of the startup bench that also saved kick, pg, nb, vcp, vcn, nbo, vcs, rb, iout0,
the sink's middle node, vload and vdd (``signoff sim signoff/atigm.toml startup --corner ss --at
vdd=1.46 --samples 0``) showed every one of them within a few microvolts of its operating point from
12 us on, while the current through the 0 V probe vout0 crept from -4.919 to -4.952 uA. A current
that moves by 0.6 % at fixed terminal voltages is not the circuit. At the default reltol of 1e-3,
ngspice accepts a branch current that far off once the time step grows after the ramp. With
``.option reltol=1e-4`` the creep fell to 0.16 %, and with 1e-5 the current stayed within 0.02 % of
the operating point, in the same time.

The fix is ``.option reltol=1e-5`` in the startup deck and in the iq deck, which compares its
transient with the operating point in the same way. iq_high at tt is unchanged (91.64 uA), and the
startup row still reads 0.19 us at ss and 0 at tt and ff. The supply sweep of start-up now holds
down to 1.30 V at ss, -40 C and at tt (doc/crossings.rst).

The model deck read numpy's numbers as text
-------------------------------------------

The first run of the model bench (``signoff sim signoff/atigm.toml model --corner tt``) stopped in
ngspice on the model card: "Cannot compute substitute". The fitted values left numpy's least-squares
solver as numpy scalars, whose repr is ``np.float64(72.758...)``, and the bench wrote that repr into
the ``.model`` line. The fit now hands the bench plain floats, and the card carries only numbers.

One power of R_B missed the sinks' current by 4 %
-------------------------------------------------

The model gives each sink a current of gm times a voltage fitted in the same form as gm·R_B, a
level that is quadratic in temperature times a power of R_B/R_B16. gm came out within ±0.63 % at
once, but the sink current missed the transistors by -4.4 to +3.2 % (same command). The 27 C codes
showed a bend: in the 200 uS range the model read 2.2 % high at code 16 and 0.9 to 1.3 % low at
codes 0 and 31, because the current over gm grows faster than a power of R_B as the inversion level
rises. A bend term (the square of ln(R_B/R_B16)) brought the 27 C codes within 0.5 %, but the ends
still missed by -3.6 to +3.9 % at -40 and 85 C, with opposite signs at codes 0 and 31. The power
itself changes with temperature there (from about -0.7 at -40 C to -1.0 at 85 C in the 200 uS
range). With a power that drifts linearly with temperature as well as the bend, both fitted from
the same nine loop runs per range, the current is within ±1.1 % at every comparison point.

The gm term keeps the single power that the design review asked for. Its worst points (-0.63 % and
+0.61 %) are at codes 0 and 31 at the ends of the temperature range, and come from the same
drift of the power with temperature, which is small for gm.

Start-up left on at the lowest loop current
-------------------------------------------

At ff, -40 C, 1.98 V with high-resistance poly, in the 100 uS range at code 0 (3.5 uA), kick
settled at 0.63 V and both injectors stayed partly on inside the running loop. The pull-up on
kick was always on and strongest there (0.96 uA), against a sense device with L = 1 on nb whose
drain was kick itself, so the decision was analog with a ratio near 2. The start-up now compares
half of MP1 (gate pg) with a 0.16 to 0.48 uA pull-down mirrored from two L = 20 PMOS in series,
and drives kick through a NOR with enb. At that corner sense sits 18 mV below vdd, kick below
0.1 mV, and the injectors carry under 1e-8 of M1's current (scratch deck, settled transient on
the schematic). The startup_leak row now guards it at every corner.

A start-up that sensed nb overshot the wake
-------------------------------------------

The first wake bench ran on the first cut of the power-down circuit, which kept the old start-up
with its pull-up gated by enb. In the 100 uS range at code 16 iout0 overshot its final value by
24.3 % at ss and 9.4 % at tt (``signoff sim signoff/atigm.toml wake --corner tt,ss,ff
--schematic -j 1``), against the 10 % of wake_overshoot. At ss the output jumped to 1.23 times its
final value about 1.2 us after the en edge and decayed with a time constant of about 0.3 us.

A first redesign kept the sense on nb (a copy of M1 against the same weak pull-up, buffered to a
logic level). It released cleanly at every corner, but the 100 uS range still overshot by 23 % at
ss and 208 % at ff, -40 C with high-resistance poly. The injectors pull C1's side of pg at up to
2 mV/ns while nb, with about 3 pF of gates, still charges from vss, so pg passed its operating
point before the copy on nb saw current. Sensing the PMOS side, which moves first, lets the
injectors go before pg passes its operating point. The overshoot is now below 0.2 % everywhere
(wake bench at tt, ss and ff on the extracted core, and the crossings).

Sensing pg with a whole MP1 woke too slowly at ss
-------------------------------------------------

With a sense copy as large as MP1, the start-up let go at 0.3 to 0.4 uA of loop current, and nb
then charged slowly from that current, so a wake at ss took 6.8 to 7.2 us against the 5 us of
wake_us (scratch deck on the schematic). Half of MP1 moves the release up, holding sense at vss
in power-down saves the 0.4 us it took to pull sense down at wake, and a pg injector twice as
wide reaches the threshold sooner. The slowest wake at codes 16 and 31 on the schematic became
3.7 us (ss, 100 uS range).

Short gates shorted the core's layout
-------------------------------------

The enable inverter at L = 0.15 put en, enb, vdd and vss on one net in LVS, and L = 0.5 devices
broke met2 spacing by 0.075 um. The core script brings every terminal of a single-finger device
up on a met2 stub, and the gate's stub at the cell's centre overlaps or crowds the source and
drain stubs of a short device. Every small device of the core is now L = 1, and no two small
devices are neighbours in a row whose guard rings are shared.

Outputs kept conducting after sleep
-----------------------------------

With the enable inverter at L = 1 (an enb edge of 17 to 22 ns instead of 8 to 10 ns), sleep read
the whole 5 us of a scratch deck at ss and 0.9 to 2 us at tt. vcs and nbo fell to vss within 10
ns of each other, and the gate charge of each sink's cascode pulled its source node to -0.35 V.
The sink then carried 50 to 100 nA from its output for microseconds. The version with the fast
inverter had passed only by its timing. The vcs pull-down is now a weak 0.42/8 device, so vcs
falls only once pg has turned its copy off, after nbo has cut the outputs. The sink sources stay
above -10 mV, and sleep takes 25 to 110 ns at every corner in the same deck.

The wake transient ended away from its operating point
------------------------------------------------------

On the first run of the wake bench at ss, iout0 ended 1 % under its en = 1 operating point
(4.762 uA against 4.810 uA) in the 100 uS range at code 16, so the bench failed its 0.5 % end
check and printed no figure. This is the transient's accuracy at ngspice's default reltol of
1e-3, which the startup deck met on its probe before. The power-down command benches take the
startup deck's reltol of 1e-5, and the same run then ended within 0.5 % and gave 2.20 us.

Device currents lost after reset
--------------------------------

The first sleep run wrote M1's and the injectors' currents as constants, the off-state values at
the end of the run, so the running check before the en edge would have read the wrong currents.
ngspice's ``reset``, which the benches use after ``alterparam`` to step the range and the code,
drops the saved device parameters (``@m...[id]``), and a ``let`` on them then reads the device's
present value instead of the waveform. The ``save`` line now follows each ``reset``
(``measure.powerdown.case_lines``), and a test holds that order.

The replica's mismatch is a 30-sample figure, not a finger effect
-----------------------------------------------------------------

The trim bench gave the replica MR a sigma of 0.54 % against M1 in the 100 uS range at tt on the
extracted core (0.25 % in the 200 uS range), against 0.375 % (0.18 %) on the schematic. The
layout draws each unit of M1, MR and M2 as two 7.5 x 4 um fingers where the schematic has one
15 x 4 um device, so the fingers were suspected.

The kit's nfet_01v8 gives each instance one threshold draw of 3.356 mV·um/sqrt(W·L·mult)
(``sw_mm_vth0`` in the subcircuit's ``delvto``, in the kit's continuous/models_fet.spice), times
size factors within 2 % of one, and nf does not enter. Magic extracts the fingers as separate
instances, so a pair averages two draws and matches like one 15 x 4 device. Only an instance with
m=2 shares one draw and is √2 worse. The unit-matching deck confirms it: the gate-voltage
difference of two diode-connected structures at M1's current in each range, over 200 seeds at tt
(``python3 scripts/block.py benches/block/mismatch_pairs.sp tt --seeds 200``):

.. list-table::
   :header-rows: 1

   * - Structure
     - 6.875 uA (100 uS)
     - 22.28 uA (200 uS)
   * - one 15 x 4 against one 15 x 4
     - 0.639 mV
     - 0.645 mV
   * - two 7.5 x 4 instances against two
     - 0.633 mV
     - 0.638 mV
   * - one 7.5 x 4 with m=2 against one
     - 0.868 mV
     - 0.875 mV
   * - one 15 x 4 with nf=2 against one
     - 0.579 mV
     - 0.584 mV

The kit's formula gives 0.606 mV for the 15 x 4 pair. gm/ID of one unit is 14.8 /V and 9.0 /V,
so 0.61 mV is 0.90 % and 0.55 % of current.

The trim bench with 200 samples at 27 C and 1.8 V settles the replica's own figure (``signoff sim
signoff/atigm.toml trim --corner tt [--schematic] --samples 200 --at vdd=1.8 -j 2``, each on an
archive of the commit named):

.. list-table::
   :header-rows: 1

   * - Circuit
     - Replica sigma, 100 / 200 uS
     - Blocks of 30 samples, 100 uS
     - Trimmed-gm sigma, 100 / 200 uS
   * - schematic at 50c0371 (before en)
     - 0.505 / 0.236 %
     - 0.377 to 0.632 %
     - 0.665 / 0.539 %
   * - extracted core at 50c0371
     - 0.564 / 0.266 %
     - 0.491 to 0.662 %
     - 0.791 / 0.488 %
   * - extracted core at 50c0371, ``--seed 1``
     - 0.522 / 0.245 %
     - 0.432 to 0.612 %
     - 0.686 / 0.515 %
   * - schematic at 4138fc0
     - 0.512 / 0.244 %
     - 0.434 to 0.563 %
     - 0.712 / 0.522 %
   * - schematic at 4138fc0, units and cascodes split into two 7.5 um instances
     - 0.521 / 0.243 %
     - 0.439 to 0.662 %
     - 0.708 / 0.504 %

Samples 1 to 30 of each run reproduce its 30-sample figure: 0.377 % on the schematic and 0.535 %
on the extracted core at 50c0371. The en pin, which only changes the order of the draws, moved
the schematic's 30-sample figure from 0.377 to 0.481 %. The extracted runs pooled (0.54 %) and the
schematic runs pooled (0.51 %) differ by 1.3 standard errors.

So the replica's sigma is about 0.51 % in the 100 uS range and 0.24 % in the 200 uS range,
whether it is drawn as fingers or not, and the 0.375 % figure was a low draw of 30 samples. The
replica term is about half the variance of the trimmed gm in the 100 uS range (0.51² of 0.71²).
Over 200 samples at tt and 1.8 V the trimmed gm has a sigma of 0.67 to 0.79 % (100 uS) and 0.49
to 0.54 % (200 uS), so 3σ is 2.0 to 2.4 % and 1.5 to 1.6 % against the specification's ±4 %. A
30-sample 3σ scatters by about ±13 % of itself (blocks of 30 gave 1.8 to 2.7 %), which the margin
of the worst corner still covers. Nothing in the circuit changes, and matched units are never
given m=2.

Power-down current: a floor and an activated leakage
----------------------------------------------------

The model bench fits the IP's power-down vdd current from settled transients at -40, 27 and
85 C. A quadratic in the logarithm of the current missed by -30 % at 60 C and +12 % at -15 C
(tt, schematic). Below about 0 C the current stops following temperature and sits at 21 to 27 pA
at every corner. At tt, -40 C it fell from 23.9 pA to 0.44 pA with ``.option gmin=1e-15``, so the
floor is ngspice's default gmin of 1e-12 S across the off junctions, not the transistors. Above
the floor the current is Arrhenius-like, about 7300 K at tt. A floor plus one activated current,
through the three fit temperatures, is within -0.53 % at -15 and 60 C at tt (-1.45 to +3.57 % at
ss and ff). The off bench reads the same floor at ss, -40 C (21 pA on the schematic), so iq_off
there is a simulator figure, far under its limit either way.

After a supply ramp with en = 0, the nodes between off devices were still relaxing 20 ms later at
tt, -40 C, so the vdd current moved and even changed sign. The model bench therefore starts its
power-down runs from the en = 0 operating point with vdd up and requires the 1 ms transient to
hold it within 1 %. At 27 and 85 C a run after a ramp reached the same current within a few
percent after 1 ms.

The model's supply current written once for every time point
------------------------------------------------------------

The model bench first wrote the compiled model's supply current as a ``let`` made in the
transient's plot, and wrdata wrote it once for every time point of that plot (1888 rows for 32
points). The bench now computes the mean in a plot of its own and checks that the rows are the
points it ran.

A dead IP gave no figure, which a fault run does not count as caught
---------------------------------------------------------------------

The first CI run with the power-down faults failed its faults check on nb_pulldown_phase (nb's
pull-down on en instead of enb): the wake bench found the en = 1 point carrying 0.23 to 0.69 uA
against a floor of 3.2 to 3.3 uA and exited with an error at every corner, so wake_us had no
value. signoff counts a fault as caught only when an item of its row goes from pass to fail, and a
row with no value is an error, not a failure. The wake and sleep benches now give a dead IP, a
start-up still on, a wake that never reaches its operating point and outputs that never fall the
whole time after the edge (50 us for a wake, 10 us for a sleep), as the startup bench does, and
say why on stderr. The row then fails on that figure. On a scratch copy with the patch, ``signoff
sim signoff/atigm.toml wake --corner tt,ss,ff -j 2`` read 50 us at every corner, a miss of the
5 us limit. Problems of the bench itself (a missing table row, garbled files, an edge outside the
run) still give no figure.

en stayed at the starting supply when a bench moved vdd
-------------------------------------------------------

The supply sweep's trim run at ss and 1.30 V stopped in ngspice with "argument out of range for
divide": the tester's two readings of the replica's current came out equal, so the slope it
divides by was zero. The command benches' deck sets en's source once at the supply it starts
from, and the trim then moves vdd to 1.8 V for the search. en stayed at 1.30 V, so pg's pull-up
(gate en) saw 0.5 V of gate drive and held the loop down. At 1.62 V against 1.8 V the pull-up got
0.18 V, which left the CI figures unchanged, but a user holds en at vdd. The deck now moves en with
vdd wherever it moves the supply (``measure.bench.supply_lines``), with a test. The same run then
trims at code 23 and reads gm within 1 % at 27 C (``signoff sim signoff/atigm.toml trim --corner
ss --samples 0 --at vdd=1.3``).

An en glitch or a slow en edge left the IP dead
-----------------------------------------------

The first power-down circuit passed every power-down row, because the wake bench only lifts en
once, in 10 ns, from a settled power-down. The rewake bench drives en as a radio's control logic
might: from the running state, en low for 5 ns, 20 ns, 50 ns, 100 ns, 300 ns and 2 us, and en
pulled down and brought back up over 100 us, each case its own transient from the en = 1
operating point. On that circuit (the extracted core at commit 17078e3, ``signoff sim
signoff/atigm.toml rewake --corner CORNER`` for tt, ss, ff and ff_rhigh_cold) it read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulses that left the IP dead (iout0 at about 1 nA 6 us later)
     - Pulses that overshot past 10 %
     - 100 us rise
   * - tt
     - 50 and 100 ns, in both ranges at codes 0 and 31
     - 100 ns in the 100 uS range at code 0 came back late with 35 %
     - dead in every case
   * - ss
     - 50 and 100 ns everywhere, 300 ns in three of the four cases
     - none
     - back within 2.9 to 4.0 us
   * - ff
     - 100 ns in the 200 uS range (still settling, 5 % high at the end)
     - 5 to 50 ns, up to 33 %
     - back only after about 30 us, with 26 to 373 %
   * - ff_rhigh_cold
     - 20 and 50 ns, and 100 ns in the 200 uS range at code 31
     - 5 ns with 51 %, 20 and 50 ns with up to 34 %
     - dead in every case

The start-up sensed pg with an uncascoded copy of MP1, and C1 held pg near its running value for
about a microsecond after the pull-up let go. A pulse of 50 ns pulled nb and vcn to vss and lifted
vcp towards vdd, so both cascodes were off while pg still read as running: kick stayed low and
nothing restarted the loop. In the slow rise the PMOS pull-ups on pg and vcp had their gates on the
raw pin, so they were still partly on when the enable inverter switched, at 0.7 to 0.8 V on the
pin; the start-up fired, let go against them, and vcp stayed at vdd. The 5 ns glitch did not
switch the inverter at tt and ss, but at the fast corners it did, and the start-up then drove pg
past its operating point.

The fix has two parts. The start-up keeps its sense of pg for the pg injector, and a second copy
of half of MP1 (gate pg) sits under its own PMOS cascode on vcp against the same pull-down. That
copy carries current only while the loop's cascoded PMOS path does, so its NOR, kick_vcp, fires
the vcp injector whenever vcp has cut the loop, whatever C1 holds pg at. The pg injector stays on
the uncascoded sense, because a kick that waited for vcp to fall would let pg pass its operating
point (design review, finding Q3). en now reaches only a Schmitt trigger, whose output makes
enbuf for the PMOS pull-ups of pg and vcp and then enb, one inverter later, for the NMOS
pull-downs and the start-up. A slow edge switches every power-down switch at once, and the
pull-ups are off before the start-up is armed. The rewake bench then met its rows at tt, ss, ff
and ff_rhigh_cold (results table of the README).

Start-up and buffer variants that failed the en-edge cases
-----------------------------------------------------------

Each of these was met on the way to the circuit above, with the rewake bench or a scratch deck of
the same cases at the corner named, and undone.

- A quarter of MP1 as the pg sense, to let go later and so speed up the return at ss, overshot by
  up to 81 % at ff_rhigh_cold, because pg passed its operating point before the injector let go.
  Both sense copies are half of MP1 again, so kick and kick_vcp let go at the same loop current.
- NOR gates slowed with L = 20 PMOS, to keep a short pulse from firing them, each went wrong in its
  own way. On the sense input they added 70 fF to sense, which let go late (43 % overshoot at tt).
  Next to vdd the charge on their middle node lifted kick to 0.75 V within 3 ns of a 5 ns pulse
  (48 %). On the kick side the wake at ss took 5.18 us. The NOR gates are at L = 1.
- enb's inverter with a weak PMOS (0.42/4) only reached 0.85 V after a 50 ns pulse on the drawn
  core while enbuf switched fully. The pull-ups cut the loop but the holds never let the start-up
  fire, and the loop came back by itself with 53 % overshoot at tt. It is w = 1, l = 1 again.
- Filters ahead of the Schmitt trigger were dropped: a pass-pair RC left a singular matrix at ss,
  and a weak inverter ahead of it took away the hysteresis at the pin with its gain. A weak pg
  injector on kick_vcp failed the operating point at ss and overshot 28 to 46 % at ff_rhigh_cold.
- nbo's pull-down at w = 1, l = 0.5 pulled nbo down so fast during a 5 ns pulse that the sinks'
  middle nodes kicked iout0 up by 39.5 % at the buffer's last edge (ff_rhigh_cold, schematic).
  At w = 0.42, l = 1 the spike is 5.5 % and sleep_us stays at most 0.124 us.
- With the start-up at the right-hand end of its layout rows, its sense and kick nets carried 50
  and 39 fF of wiring, and the pg injector let go about 25 ns late: 11 to 16 % overshoot at
  ff_rhigh_cold on the extracted core. The start-up now sits at the left-hand ends, beside the
  trunks, and the overshoot there is 3.8 % (rewake bench, extracted core).

A pull-up on the raw pin passed the first rewake bench
-------------------------------------------------------

The planted slip that puts vcp's power-down pull-up on the pin en instead of the buffer's enbuf
passed the rewake bench as it first stood, pulses and a slow rise only, on the extracted core at
every corner (at most 3.21 us and 4.1 %, scratch copy). The Schmitt trigger switches at 0.61·vdd
rising, where a PMOS on the pin has only about 0.7 V of gate drive and is nearly off, and the
cascoded sense restarts the loop that vcp cuts. A slow falling edge was added and did not change
that. What the buffer really buys over the raw pin is that a runt which stays above its falling
threshold does nothing, so the bench gained a runt case: en at 0.4·vdd for 2 us, which the IP must
ride out. With the slip, that runt turns the pull-up on while the start-up is armed, and iout0
overshoots by 108 % at tt, 392 % at ff and 41 % at ff_rhigh_cold when en returns, so the fault is
listed against rewake_overshoot. rewake_us still holds with it, and the design was not changed to
make it fail that row. The same slip on pg's pull-up met both rows with the runt too (at most
2.49 us and 4.1 %, tt and ff_rhigh_cold), so it is not listed.

The gain bench's load was sized from the wrong sheet resistance
----------------------------------------------------------------

The gain bench's R_L (res_high_po, 5.73 um wide) was first sized from the 317.4 ohm/sq of the
kit's reference model and read 10.22 kohm at tt, 2.2 % high. The header that signoff sim includes
takes the kit's continuous models, where the body is 325 ohm/sq with a 58.8 ohm head. R_L is now
sized from those (175 um for 10 kohm, 86.86 um for 5 kohm) and reads 9.985 and 4.993 kohm at tt
(``signoff sim signoff/atigm.toml gain --corner tt``, figures rl_low_kohm and rl_high_kohm). The
bench's first run also stopped because 27 C, the reference of every temperature spread, was not a
point of the 5 C sweep. The sweep now holds 27 C as well.

A noise run with a save list wrote nothing
------------------------------------------

The noise bench saves only the nodes it reads, as every bench does. With a save list that leaves
out ngspice's own noise vectors, the noise analysis was skipped with "no data saved for Noise
analysis", so the bench had no spectrum to read. Both onoise_spectrum and onoise_total are now in
the save list, and the bench checks its own 1 kHz to 10 MHz integral against ngspice's
onoise_total (within 2 %, it agrees within 0.02 %).

Code 16 leaves a few percent of process in a resistively loaded stage
---------------------------------------------------------------------

At code 16 the gain of a stage loaded by res_high_po follows R_L/R_B, but gm·R_B itself rises
with R_B, because the loop runs at a lower inversion level when R_B is higher (the model's power
p). With M1's own gm, gm·R_L at code 16 moved +1.6 and -2.5 % (100 uS range) and +2.0 and -2.8 %
(200 uS range) from tt to ss and ff, where the design review of the drawn core expected about
±2 %. The stage's own gain moves by -3.07 % at ff in the 200 uS range and by +3.29 % over
temperature there, just over the 3 % that the same review read (run G, bias branches at I_ref/4;
-2.91 and +3.24 % at I_ref/2). Nothing was changed, since these
are characteristics. The datasheet's Uses section gives the figures (run G).

The stage built as a user would build it also carries more gm than M1: its PMOS copy and its
amplifier sit at higher drain-source voltages than the diodes they copy, so each carries more
current (4.5 to 11.5 % in gm over tt, ss and ff, run G, gm_copy figures). A stage that needs the
absolute gm should copy M1's current density and drain voltage, for example through a cascoded
mirror, and the datasheet says so.

Supply rejection above 10 kHz
-----------------------------

Up to about 10 kHz the loop holds iout0 to 0.36 to 1.6 %/V of ripple on vdd, but at 1 MHz a volt of
ripple moves it by 12.7 to 34 % and at 100 MHz by 21.7 to 40.6 % (run P of the datasheet at commit
1ba401a, extracted macro with every cell drawn, bias branches at I_ref/4). The ripple reaches the
outputs through nbo. The block deck ``python3 scripts/block.py benches/block/psrr_nodes.sp tt``
(schematic, 200 uS range, code 16, at commit 1ba401a) reads 4.6 mV on nbo per volt on vdd at 1 MHz
and 13.6 mV/V at 100 MHz. Near 1 MHz the loop no longer holds pg to vdd, and the PMOS copy that
feeds nbo passes part of the ripple on. Above a few MHz the ripple also couples onto nbo through
capacitance, which was not broken down by device. With the branches at I_ref/2 the same deck read 25
mV/V at 100 MHz and the psrr bench on the extracted core up to 55 %/V there, so the narrower copy on
nbo halved the high-frequency figure. A scratch copy of the deck at I_ref/2 with 20 pF from nbo to
vss cut the 100 MHz figure from 8.39 to 1.00 uA/V and the 1 MHz figure only from 1.76 to 1.40 uA/V.
The extracted macro gives more than the schematic deck, 3.42 against 1.60 uA/V at 1 MHz and 6.06
against 4.47 uA/V at 100 MHz (tt, 200 uS range, codes 17 and 16), so what the extraction adds (the
wiring's capacitance and the drawn devices' own geometry) raises the coupling, by about 2.1 times at
1 MHz and 1.4 times at 100 MHz. That rise was not broken down further. A filter or a capacitor on
nbo and vcs would have to be weighed against sleep_us and wake_us, because nbo's pull-down is weak
on purpose. No limit covers supply rejection, and the circuit was not changed for it. The datasheet
gives the figures and advises keeping ripple above 10 kHz off vdd.

The quarter-current bias raised the output noise
------------------------------------------------

The sinks copy the nbo diode four times since the branches run at I_ref/4, where they copied it
twice before, so the diode's own noise reaches each output with twice the gain. Run N of the
datasheet (``signoff sim signoff/atigm.toml noise --corner tt``) read 30.9 and 82.5 pA/rtHz at
1 kHz with the branches at I_ref/2 and 38.2 and 99.5 pA/rtHz now, and 1668 and 1049 ppm against
1833 and 1240 ppm integrated from 1 kHz to 10 MHz. We keep the quarter current, which saves 24 uA
of supply current, and the datasheet gives both figures. A user who needs less noise can filter
the output copy in the stage it biases.

The core redrawn on listed tracks
---------------------------------

The first core layout gave each row's nets channel tracks with a left-edge router and gave every
trim resistor its own guard ring, which made it 129.5 x 402.2 um. layout/atigm_core.py now lists
every row's tracks and the trunks' order itself, and draws the trim array as rows of one generator
call each. Three attempts failed on the way.

Rows of resistors with their own rings, abutted so that the rings overlap, broke the poly-resistor
implant's spacing (rpm.2, 0.73 um against 0.84 um). The rows are now drawn without rings and
abutted, so that their implants merge, with one p+ implant, nitride cut joined down each column,
and one tap ring around the whole array.

The switches' terminal bars came down to met1 at their ends, 0.12 um from the first source strip
(m1.2). The via sits 0.4 um further out on the bar.

The PMOS cascode row has no channel of its own. Its pins reach down into the mirror row's
channel, which saves the 6.5 um of a ninth channel. Some of its stubs fell on stubs of the mirror
row (vdd against xloop_p1, and pd against vdd), because the two rows share their device pitch. The
script now stops on two stubs of different nets that meet, and the cascode row is moved right by
2.9 um, the only offset between 0 and 3.3 um (tried in steps of 0.2 to 0.4 um) at which no stubs
met, with vdd on the channel's lowest track. The core is 130.2 x 190.9 um, 24,850 um2 (``signoff
run signoff/atigm_core.toml``), of which the trim array with its switch column and lanes takes the
lowest 109 um.

Copies on pg split finer than MP1
---------------------------------

The first layout of atigm_casbias split each copy on pg (w = 10 um) into two fingers of 5 um and
placed them A B C C B A between dummies. The extracted block then drew 1.021 I_ref at tt against
0.976 on the schematic, with vcn 15 mV higher (``signoff sim signoff/atigm_casbias.toml casbias
--corner tt``, with and without ``--schematic``), and iout0 of the whole IP rose from 22.59 to
23.69 uA at its operating point (``signoff sim signoff/atigm.toml iq --corner tt``, 200 uS range,
extracted core). At pg's bias (|VGS| 0.68 V, VSD 0.75 V, tt) two pfet_01v8_lvt fingers of 5 um
carry 6.3 % more current than one of 10 um in a scratch ngspice run, and MP1 is drawn in fingers
of 10 um. The copies are now single fingers of 10 um in one row, dummy, A, B, C, dummy, with B in
the middle. The same runs give 0.976 I_ref and 22.58 uA. The copies lose their common centroid
among each other, but their ratio to MP1, which sets the sinks' current, is what the bias needs.
A copy split into fingers must keep the finger width of the device it copies. Two fingers of
w = 10 um at L = 4 um in parallel, which keep both the finger width and W/L, carry 3 to 5 % less
than one at L = 2 um at the same bias (scratch ngspice run at tt, |VGS| 0.65 to 0.75 V), so that
split does not serve either.

The sink's middle node drawn in two pieces
------------------------------------------

The first cut of the sink's layout gave each cascode one met2 jumper down to the bottom unit below
it and nothing more, so units A and B each had a middle node of their own. LVS (``signoff extract
signoff/atigm_sink.toml atigm_sink``) counted six nets in the layout against the schematic's five,
where both bottom units and both cascodes share s. A met2 bar across the shared ring, between the
nbo and vcs vias, now joins the two jumpers. The planted fault sink_middle_open leaves that bar out
again, and LVS of atigm_sink catches it.

Sink units drawn as 7 um fingers
--------------------------------

Each sink unit is drawn as two fingers around s, so the bottom fingers are 7 um wide like the nbo
replica in the bias generator (w=7, l=2). The kit's models are binned by finger width, and a 14 um
device carries 1.1 % more current than two 7 um fingers at the same bias (a scratch deck at tt,
0.66 V on the gates and 0.2 V on the drains: 11.22 against 11.10 uA). The schematic now gives each
unit nf=2 with the drawn junctions, so that it simulates what is drawn. With the extracted core at
tt, the startup bench's operating point of iout0 fell from 22.59 to 22.34 uA in the 200 uS range
and from 6.98 to 6.89 uA in the 100 uS range (``signoff sim signoff/atigm.toml startup --corner
tt``, schematic sink before and after the change), and the extracted sink gives the same currents
within 0.01 %. A scratch operating point of the whole schematic at tt, with iout0 held at 0.9 V,
puts iout0 0.6 % below M1's current in the 200 uS range and 0.9 % below it in the 100 uS range,
where the 14 um units were 0.5 % and 0.4 % above it.

Wire loads between drawn cells
------------------------------

The top netlist carried estimated loads on the six nets between the leaves (pg 15 fF, nb, vcn and
vcp 10 fF each, nbo and vcs 40 fF each). Each leaf's extraction now carries its own wiring, so the
estimates went with the last leaf drawn, and the wires between the leaves count only once the
macro draws them. Against the nodes' own capacitance the estimates were small: C1 holds about
11 pF on pg, and the four sinks' cascode gates, about 0.8 pF, make vcs the node where 40 fF
weighed most, about 5 %.

The macro's first cuts
----------------------

layout/atigm.py places the drawn cells and wires them on listed tracks. Its first cuts failed in
these ways, each found by ``signoff run signoff/atigm_macro.toml``.

pg went up to C1's strap on met3, which ends 1.1 um from C1's bottom plates where the kit asks for
1.2 um (capm.2b) and 1.34 um from the MIM plate (capm.11). pg is now the channel's top track and
goes on up to the strap on met4.

The first lane beside C1 stood 0.35 um from C1's bottom-plate sheet at its via pads, where a wide
met3 needs 0.4 um (m3.3cd). The lanes start 0.2 um further out.

vdd reached C1 on met4 0.15 um from the bottom plates' own met4 contact strip at C1's right edge
(m4.2). vdd now lands on that strip, which is vdd.

The strap from pd to pg had no via onto pg's met3, so LVS found pd apart from pg. atigm_open's rb
pin sat on rb's met1 track, 0.17 um above the via at the top of the core's rb lane and apart from
it; a met3 piece now joins the two.

vcn and pd both start their tracks 0.65 um apart, which leaves no room for two met3 risers with
their via pads. pd leaves its track 0.9 um further right, at x = 82.43 um, where no stub of the
row crosses it.

The first planted fault drew iout1's pin on top of iout0's. Magic then found two labels under one
box and wrote no LEF, so the fault's build failed, which signoff counts as no catch. The fault is
now a met2 bar from the second sink's output to the first's pin, which LVS catches.

The first CI run of the macro (commit 76105f3) missed three faults. With C1 drawn at a tenth, the
macro's top edge followed C1 down through the sinks, whose output pins then ran down into them, and
vdd's step onto the middle plate's contact strip landed where C1 had shrunk away; the loop-gain
bench found the loop dead and gave no figure, which signoff counts as no catch. The top edge now
stands above the sinks as well, and vdd steps onto C1's bottom-plate sheet along its top edge, which
holds for any plate size. The fault that puts the bias generator's enable on the pin en rebuilt
nothing, because its entry still had no build command from when it changed only the schematic; it
now runs ``make layout``.

The gm reader found M1's gate and source as the core's nb and vss. In the flat extraction of the
macro there is no core instance, so it now takes them at the macro's level, where they carry the
same names in the schematic and in the extraction.

The self-trim's search block
----------------------------

The notes below come from the first cut of the search block (the pd-pg switch, the chord sources
and the comparator), built on the extracted atigm_open with block decks and the decide and states
benches at tt unless a corner is named.

The chord's halves and their cascodes at L = 2 put 0.28 % less into nb than into rxi. At L = 4 the
two states differ by 0.10 %.

The chord's switches into nb were NMOS only. At ss and -40 C the 200 µS range puts nb at 0.75 V,
where they passed half the chord. They are full transmission gates now, and so is the comparator's
switch on nb.

The comparator's first stage used a regular PMOS. At ss, -40 C and 1.62 V it drew 0.2 µA and had
no gain. It is an lvt PMOS now, with lvt switches for the zeroing at mid-rail. At about 100 µS the
stage left its input 290 µV off after a 50 mV step within state A, so it runs at about 350 µS.

The block's logic at L = 0.15 leaked 472 nA at ff and 85 C with run at 0, nearly the whole of
selftrim_idle's 0.5 µA. The logic and the cut switches are at L = 1 now (0.36 nA at ff, 85 C), and
no capacitor plate is tied to vss while run is 0.

The first pd-pg switch, regular devices 4 µm wide, measured 204 kΩ at ss and -40 C with pg at
0.86 V, where both halves are nearly off. It is on lvt devices 8 µm wide now, 2.5 kΩ there.

zero drove the sampling switches' NMOS directly while their PMOS took zero's complement from a
slow inverter, so the two edges parted and the switches' charge did not cancel. Both phases come
from a matched pair of inverters now, and open's as well.

An open rext was to be seen by rxi rising to near vdd within state A, but with its 10 pF rxi rises
only 0.2 V/µs. The open check now leaves rxi's capacitor off and uses a lower detector threshold.

The decide bench first took R_thr from rxi's drop in state A, so under the planted chord fault, where
no current reaches rxi, it had no figure. It now reads R_thr from a copy of the threshold resistor.

The vcp branch makes the decision read 7 to 9 % low
----------------------------------------------------

The bias generator's vcp branch sinks its current through an NMOS whose gate is nb. With the
switch open, stepping nb between the states steps that branch's current, so vcp, MP1's drain and
MP1's current move with nb. The loop-open .dc of the two states (states bench, one run per corner,
``signoff sim signoff/atigm.toml states --corner CORNER``) reads the residuals below, each as a
share of the chord, for the 100 µS and 200 µS ranges at code 16. "Reading" is how far the decision
reads gm below M1's point gm, all terms together.

.. list-table::
   :header-rows: 1

   * - Corner
     - MP1 from nb (vcp branch)
     - Chord source, B against A
     - Chord against point gm
     - Reading
     - Budget's term
   * - tt
     - 8.04 / 7.27 %
     - -0.12 / -0.07 %
     - -2.21 / -1.26 %
     - -9.36 / -7.86 %
     - 0.1 % (vcp), 0.1 % (source)
   * - ss
     - 9.16 / 8.83 %
     - -0.19 / -0.29 %
     - -2.65 / -1.66 %
     - -10.63 / -9.36 %
     -
   * - ff
     - 7.25 / 6.12 %
     - -0.09 / -0.05 %
     - -1.91 / -1.00 %
     - -8.43 / -6.63 %
     -
   * - ff_rhigh_cold
     - 9.37 / 9.09 %
     - -0.20 / -0.11 %
     - -2.66 / -1.70 %
     - -10.80 / -9.76 %
     -

The plan expected the vcp branch to cost 0.5 to 2 % of the chord, and the budget kept 0.1 % for it
once its gate moves. It costs 6 to 9.4 %. The chord source's own term, cascoded at L = 4, stays
within 0.3 %, inside its 0.1 % only at tt and ff. The chord also reads 1 to 2.7 % below the point gm
rather than the planned 0.35 %: about 1 % of it is M1's drain moving with its cascode's V_GS (M1's
gm/gds is about 57), and the chord is about 0.35·I_ref rather than I_ref/4. With the vcp gate moved
to nbo in a scratch copy of the schematic, the MP1 term fell to 0.17 to 0.23 % and the reading to
-1.0 to -1.7 % (100 µS) and -0.4 to -0.9 % (200 µS) at the four corners, and the decide bench made
no wrong decision at any of them.

Moving that gate changes atigm, which stays as drawn for this first cut. The threshold resistor
therefore takes up the tt reading instead. At 116 Ω (1.16 % of R_ext, sized for the chord's 0.35 %
alone) the decide bench made both "above" decisions wrong at tt. At about 1.02 kΩ (w = 5.73 µm,
l = 16.7 µm) the decision sits about half a code step under the target at tt (0.25 % above it in
the 100 µS range and 1.5 % below in the 200 µS range, from the decide bench's ΔV figures), and the
spread of the reading over corners (up to 1.9 %) moves the trimmed gm by as much. The resistor must
go back to about 116 Ω when the vcp branch takes its gate from a node that freezes with pg.

The comparator's noise, an estimate
-----------------------------------

ngspice's devices make no noise in a transient, so the decision's noise is an estimate, not a
simulated figure. The sampling capacitors are 10 pF a side (nb's side split 2.5 and 7.5 pF), a
size that still settles through 10 kΩ within state A's 1 µs. Their reset noise in a two-state
difference is 2·√(kT/20 pF), 28.8 µV rms at 27 C. The states bench adds nb's own noise from a
.noise run of nb with the loop open (M1, MP1 and the chord source), weighted by 4 sin²(πf·1.25 µs)
for the two samples and by an assumed 1 MHz pole of the comparator's first stage, whose own input
noise is left out. The sum is 60 and 55 µV rms at tt in the 100 µS and 200 µS ranges (0.91 % and
0.55 % of ΔV_nb at 3σ), and at most 65 µV (ff) over the four corners, inside the budget's 1.0 % and
0.6 % terms. The self-trim benches put a seeded trrandom source in series with R_ext at the rext
pin, which adds straight to the comparator's input, with the estimate divided by √2 (42.5 µV rms at
tt), a new value every clock period of 250 ns, so that the two states' samples are independent.

The sequencer
-------------

The threshold sits a fixed 0.8 % under the target, while the trim's gm step runs from 1.2 % at
code 0 to 2.3 % at code 31 in the sequencer testbench's model of the loop. Where the step is not
1.6 %, the lowest code at or above the threshold is, in narrow bands of R_ext, the neighbour of the
nearest code. Four cases of the testbench fall in such bands (up to 0.06 % apart) and stand as
listed misses in ``benches/seq/misses.txt``: the sequencer keeps the code it must, and the search's
own error spans -0.8 % to about +1.5 % near code 31 rather than half a step either side.

The first testbench of the sequencer never reset it in its first case: rst_n started at 0 with no
event, so Icarus left the registers unknown. The always-on side of the model now comes up unknown
and then settles, which gives the reset its edge. In the same model kick_vcp rose after enbuf in
the same time step, so rst_n glitched high and done seemed to rise in reset; kick_vcp now rises
before enbuf and falls after it, as the start-up's does.

With SETTLE at 10 cycles the testbench's checker failed the 6 MHz cases, whose switch opened
1.67 µs after a code change, inside the 1.8 µs that a code step takes to settle on the extracted
macro. 11 cycles pass (1.83 µs at 6 MHz), and the sequencer keeps 12.

Under d_cosim, an ``=`` in sim_args is read by ngspice as a parameter, which is fatal, so the
testbench-only top takes ``+start_zeros`` and ``+start_ones``. A ``$fatal`` in vvp under d_cosim
does not stop ngspice, which exits 0 with the outputs at 0, so the benches look for the word in
their logs. Icarus 13 gave ``$isunknown`` of a concatenation as 1 for known values, and the reset
test uses a reduction XOR against x instead.

The sequencer ran ahead of ngspice under d_cosim
------------------------------------------------

d_cosim advances Icarus to each time point once ngspice has solved it, before the point's
truncation-error check, and it cannot take Icarus back when ngspice then rejects the point. Icarus
then logs "time reversal" and keeps its own, later time. Where a sequencer input changed at the end
of the rejected step, Icarus has already clocked on it and answered, ngspice drops the answer with
the step, and Icarus does not give it again, so an output of the sequencer can stay stale. An eprint
of a cal = 0 run at 1.62 V showed exactly that: the rejected step ended on the first clock edge.

The first clocked runs took the standard xtrtol of 7, which cut a run's CPU time by four on the
schematic, and on the extracted macro they logged 33 reversals in one run at tt (31 with xtrtol at
3). With ngspice's own setting under XSPICE (trtol 1) the five tt searches logged none, but the
1.62 V case logged one at rng's 10 ns edge after done, and the cal = 0 runs at 1.62 V (tt) and at
ss logged three and two at the first clock edge. Passing the sequencer its inputs 5 ns after their
crossings, with 5 ns output edges, made it worse: every run at tt, ss and ff then logged some.

The bridge now passes an input 1 ps after its crossing, so the time step that ends on the event is
1 ps long, and the cal = 0 decks that had failed ran without a reversal (ngspice on the bench's own
decks, outside signoff). rng changes over 1 µs after done, as a board's pin would. With that bridge
the clocked runs went back to the standard xtrtol of 7: the eight selftrim cases (tt with its five,
ss, ff, ff_rhigh_cold) logged no reversal at commit 21542a4, 15 of their 16 codes came out as with
trtol at 1 (the other was a decision 0.2 % from the threshold), and they took about 2.3 times less
CPU, which the first CI run with trtol at 1 (34.3 minutes) needed. Any reversal that is left is
checked rather than trusted: each clocked run lists the events on the sequencer's inputs (eprint), and
measure.cosim fails the run if one lies between the two times of any reversal. The others only
moved Icarus' idle time, since the sequencer has no delays of its own and ngspice ends a time step
on every event, and the benches print how many there were.

The first decision of a search read gm high
-------------------------------------------

The clocked run at tt, 85 C ended the 100 µS range at code 15, -4.52 % (selftrim bench, five tt
cases), and the 1.98 V case and a startup_cal run at 1.8 V ended that range at code 15 as well,
one or two codes under the nearest, while the decide bench at 85 C decided right. An eprint of the
sequencer's lines in the 85 C run showed one wrong decision, the search's first: code 15 passed,
and every later trial decided right. At that first state A nb jumped by 0.22 V and rxi to 0.29 V
as zero rose, and rxi was still 24 mV at the sample against 18 mV in the next decision. The
comparator's summing node x floats from run's rise to the first zero, and the sampling capacitors,
tied to nb whenever run is high, carried the loop's wake onto it, so zeroing x kicked both inputs.
The decide bench starts with zero high and never saw it. The search block now holds the comparator
zeroed whenever run is high and the pd-pg switch is closed (zeroa = zero | run & ~open), so x stays
at its trip point while the capacitors follow nb and rxi.

done came before the outputs had settled
----------------------------------------

With the final code settling over the same 12 cycles as a trial, iout0 stood 1.05 % over its final
value when done rose at tt, 85 C: the last range
searched is the 200 µS one, so applying the 100 µS range's code steps the loop current by more
than three times, which took 3.2 µs to come within 1 %, where 12 cycles were 3 µs. ff was the same
with its faster clock. The sequencer now settles the final code over APPLY = 24 cycles. The same
runs read selftrim_us as exactly 100 µs and met the row, because a search that failed read as the
window itself; it now reads as the whole run after enbuf's edge, which must outlast the window.
With the longer settle, done after an rng change came after the 10 µs that the bench waited at ss
and ff_rhigh_cold, so the bench waits 20 µs.

The self-trim's start-up misses 20 µs
-------------------------------------

With cal = 1 the outputs settle to their final value only once the search of both ranges is over.
A trial takes 22 cycles of the 4 MHz clock (12 of settling, state A for 4 with the hold, state B
for 4 and the strobe), 5.5 µs, and ten of them with the final code's 24 cycles come to 244
cycles, about 61 µs.
startup_cal read 58.8 µs from the registers at all ones (200 µS range) and 54.5 µs from all zeros
(100 µS range) at tt (``signoff sim signoff/atigm.toml startup_cal --corner tt`` at commit
21542a4), against the specification's 20 µs for the startup row. In both runs the loop started, the
search ran to done, and the outputs ended at the searched code. A search of the selected range
alone would still take about 34 µs, so the row stays pending: the next step searches only the
selected range at the wake, with fewer cycles a trial, and the other range when rng changes.

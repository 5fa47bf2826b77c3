Atigm datasheet
===============

Atigm is a constant-gm bias generator for SKY130 at 1.8 V. A beta-multiplier loop with a 1:4 NMOS
pair forces the transconductance of its unit NMOS M1 to 1/R_B, where R_B is a trimmed res_high_po
network. The reference gm is 100 µS or 200 µS, chosen by the rng pin, so the gain of an LNA or a
mixer biased from Atigm tracks one on-chip resistor instead of process. Four cascoded NMOS sinks
hand copies of M1's current (the unit current I_ref) to the blocks that use it. A 5-bit code on the
trim pins sets R_B, and a replica of M1 on three test pins lets a tester measure gm and choose each
range's code at 27 C. The en pin powers the IP down between bursts of the radio.

Block diagram
-------------

::

   vdd ──┬──────────────────────────────────────────────────────────────┐
         │ atigm_core (drawn)                                           │
         │   loop: MP1, MP2 1:1 pfet_01v8_lvt, cascoded on vcp          │
         │         M1 (1 unit) : M2 (4 units), cascoded on vcn          │
         │   test access: replica MR of M1, gate on tg, drain on td;    │
         │         switch from nb to tg, gate on tst                    │
         │   M2's source on rb ── trim array: string A ‖ (rng) string B │
         │         fixed part + segments of 16, 8, 4, 2, 1 LSB,         │
         │         each shunted by an NMOS switch on trim4..trim0       │
         │   start-up: half of MP1 against a weak pull-down, kick =     │
         │         NOR(sense, enb) pulls pg low; half of MP1 under its  │
         │         own cascode on vcp, kick_vcp pulls vcp low           │
         │   enable: Schmitt trigger on en makes enbuf and enb; pg to   │
         │         vdd and nb to vss when off                           │
         ├──────────────────────────────────────────────────────────────┤
         │ atigm_casbias: vcn, vcp, vcs, nbo from copies on pg, each    │
         │         at I_ref/4, pulled to vdd (vcp) and vss when off     │
         │ atigm_c1: MIM capacitor, 10.8 pF, from pg to vdd             │
         └──────┬───────────────────────────────────────────────────────┘
                nbo, vcs ──► 4 × atigm_sink ──► iout0 .. iout3

The loop's gain is positive and below one, so it settles at the one non-zero current where gm of
M1 equals 1/R_B. C1 on the PMOS mirror node keeps it stable with up to 3 pF across R_B, and the
start-up circuit pulls it out of the zero-current state and then turns off. Every cell is drawn,
and the IP is one drawn macro (see Macro).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Port
     - Direction
     - State in use
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     - 0 V
     - substrate and all sources
   * - en
     - input
     - vdd while running, vss in power-down
     - 1 runs the IP. 0 powers it down: every branch and output carries no current and the test
       pins keep their use. A Schmitt trigger input: on at 1.04 to 1.22 V rising, off at 0.40 to
       0.59 V falling (table under Power-down)
   * - rng
     - input
     - static
     - 0 selects 100 µS, 1 selects 200 µS
   * - trim0 … trim4
     - input
     - static, the code of the range on rng
     - R_B trim code, trim4 is the MSB. A 1 shorts its segment, so a higher code gives a lower R_B
       and a higher gm. Code 16 is nominal
   * - iout0 … iout3
     - output
     - into a load between 0.4 and 1.4 V
     - NMOS sinks, each one unit current I_ref
   * - tst
     - input (test)
     - tied to vss
     - 1 joins nb (M1's gate) to tg, so that a voltmeter on tg reads nb
   * - tg
     - analog (test)
     - tied to vss
     - gate of the replica MR. The tester reads nb here with tst = 1, then forces it a few mV
       either side with tst = 0
   * - td
     - analog (test)
     - tied to vss
     - drain of MR through its cascode. The tester holds it at 1 V and reads its current

rng, the trim pins and tst are static CMOS levels at vdd and drive switch gates directly, with no
buffer, register or clock. en drives only a Schmitt trigger, whose outputs drive every power-down
switch and the start-up. Each range has its own trim code, found by trimming in that range, so
the trim pins must change together with rng. A code found in one range and used in the other
leaves an error of about 3 % at the fast corner. With tst, tg and td at vss the test switch is off
and the replica carries no current.

Macro
-----

Atigm is delivered as one macro, atigm, 130.24 × 301.86 µm (39,311 µm²), with its GDS from
``make layout`` (build/layout/atigm.gds) and its LEF, written by Magic (build/layout/atigm.lef).
Its metal goes up to met4. The LEF gives each pin the whole of its wire, so the positions below are
where each pin meets the cell's edge, from the lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 54

   * - Pins
     - Edge
     - Layer
     - Position (µm)
   * - vss, tg, tst, en
     - left
     - met4
     - y = 191.79, 192.69, 193.59, 194.49
   * - td
     - right
     - met4
     - y = 195.39
   * - trim4, trim3, trim2, trim1, trim0, rng
     - bottom
     - met3
     - x = 124.97, 125.77, 126.57, 127.37, 128.17, 128.97
   * - vdd
     - top
     - met3
     - x = 67.53
   * - iout0, iout1, iout2, iout3
     - top
     - met2
     - x = 84.24, 96.48, 108.72, 120.96

The core sits at the bottom, C1 at the upper left and the bias generator with the four sinks at the
upper right (plan view in the README). Every figure below that names the extracted view comes from
the extraction of this macro, wires between the cells included.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Voltage on iout0 … iout3
     - 0.4 to 1.4 V
   * - Trim
     - once, at 27 C and vdd = 1.8 V, in each range

Electrical characteristics
--------------------------

Each figure names its view and the run that made it. "Extracted" means the drawn macro extracted
with its capacitance, the wires between its cells included (atigm_open, the macro with the loop
open, for the loop gain, the criterion and R_B). The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, high R and
C), ff (85 C, 1.98 V, low R and C) and ff_rhigh_cold (ff, -40 C, 1.98 V, high R and C), where the
loop current is lowest. A worst figure is taken over the corners that its row names (all four,
unless the specification names fewer), both ranges and the codes that the run covers, and gives the
corner where it falls. The runs are listed below the
table.

.. list-table::
   :header-rows: 1
   :widths: 20 26 22 12 20

   * - Parameter
     - Conditions
     - Value
     - Specification
     - Source
   * - Reference gm, trimmed
     - tt, nominal sample, trimmed and read at 27 C
     - 99.48 µS (100 µS range, code 16), 200.47 µS (200 µS range, code 17)
     -
     - extracted, run T
   * - Reference gm error after the 27 C trim
     - every corner, read at 27 C and 1.62, 1.8 and 1.98 V, mean ± 3σ of 30 mismatch samples, worse
       side
     - -2.52 % (100 µS, tt, 1.62 V), 1.78 % (200 µS, tt, 1.98 V)
     - ±4 %
     - extracted, run CI
   * - gm at code 16 before trim
     - 27 C, 1.8 V, nominal sample
     - -0.65 % (100 µS) and -1.41 % (200 µS) at tt. -11.0 to -11.4 % at ss and +12.1 to +13.3 % at
       ff (both ranges)
     - ±3 % at tt
     - extracted, runs T and TS
   * - Trim code
     - 27 C, 1.8 V, by the trim procedure below
     - 16 (100 µS) and 17 (200 µS) at tt, 23 at ss in both ranges, and 7 (100 µS) and 8 (200 µS)
       at ff (nominal sample).
       Over 30 mismatch samples 12 to 18 at tt, 19 to 25 at ss and 3 to 10 at ff
     - 2 to 29 (nominal sample)
     - extracted, runs D and TS
   * - gm drift after the 27 C trim
     - -40 to 85 C, every corner at its own supply, against gm at 27 C
     - 3.35 % (100 µS), 4.85 % (200 µS), both at ff_rhigh_cold
     - ±10 %
     - extracted, run CI
   * - gm change with supply
     - 1.62 to 1.98 V, 27 C, tt
     - 0.36 %
     - < 1 %
     - extracted, run CI
   * - Output current, each of iout0 … iout3
     - tt, trimmed code, into a diode-connected PMOS load on 1.8 V
     - 6.89 µA (100 µS, code 16), 23.08 µA (200 µS, code 17)
     -
     - extracted, run T (iout_trim_low_ua and iout_trim_high_ua)
   * - Ratio of the two ranges' output currents
     - tt, each range at its trimmed code
     - 3.35 (3.24 with both ranges at code 16)
     -
     - extracted, runs T and S16
   * - Output current change
     - output at 0.4 to 1.4 V, codes 16 and 31
     - 0.38 % (ss)
     - < 2 % at ss
     - extracted, run CI
   * - Headroom of the loop and bias devices
     - vds - vdsat at the codes the trim reaches, every corner, 1.62 and 1.98 V
     - 50 mV or more
     -
     - schematic, margins deck (Design notes, "Saturation margins at the three corners")
   * - Start-up time
     - to within 1 % of the final output current, after the end of a 10 µs supply ramp, code 16
     - 1.60 µs (ss)
     - ≤ 20 µs
     - extracted, run CI
   * - Loop-gain peak
     - 3 pF across R_B, codes 0 and 31, all frequencies
     - 0.694 (ff)
     - < 0.9
     - extracted, run CI
   * - Compensation criterion wp2/wz1
     - 3 pF across R_B, codes 0 and 31
     - 0.231 (ff)
     - ≤ 1
     - extracted, run CI
   * - Quiescent current
     - tt, code 16, output currents excluded
     - 68.2 µA (200 µS), 21.8 µA (100 µS)
     - ≤ 150 µA (200 µS)
     - extracted, run CI (the iq bench prints both)
   * - Supply current in power-down
     - en = 0, every corner, both ranges, outputs excluded, settled transient
     - 26.9 nA (ff, 85 C, 1.98 V), 0.16 nA at tt, 0.07 nA at ss and 0.09 nA at ff_rhigh_cold
     - ≤ 200 nA (project limit)
     - extracted, run CI
   * - Output current in power-down
     - en = 0, each output into its load, every corner, both ranges
     - 0.060 nA (ff)
     - ≤ 10 nA (project limit)
     - extracted, run CI
   * - Wake time
     - en from 0 to 1 in 10 ns with vdd up, until iout0 stays within 1 % of its final value, codes
       16 and 31, every corner, both ranges
     - 3.06 µs (ss, 100 µS range, code 16), 2.16 to 2.83 µs at tt
     - ≤ 5 µs (project limit)
     - extracted, run CI
   * - Overshoot at wake
     - peak of iout0 over its final value, same runs
     - 0.016 % (ff)
     - ≤ 10 % (project limit)
     - extracted, run CI
   * - Sleep time
     - en from 1 to 0 in 10 ns, until every output is below 1 % of its on-current, codes 16 and 31
     - 0.132 µs (ss)
     - ≤ 1 µs (project limit)
     - extracted, run CI
   * - Re-wake after an en glitch, runt or slow edge
     - from running: en low for 5 ns to 2 µs, en at 0.4·vdd for 2 µs, en down and up over 100 µs
       each way; from the enable's last edge until iout0 stays within 1 %, codes 0 and 31, every
       corner, both ranges
     - 4.25 µs (ss), overshoot at most 0.50 % (ff_rhigh_cold)
     - ≤ 5 µs and ≤ 10 % (project limits)
     - extracted, run CI
   * - Start-up injectors' current into the running loop
     - over M1's current, codes 0 and 31, every corner, both ranges, settled transient
     - 4.3e-5 % (ff, 100 µS range, code 0)
     - ≤ 0.1 % (project limit)
     - extracted, run CI
   * - R_B at code 16, switches counted
     - tt, core unpowered, the range's unit current forced into rb
     - 9.31 kΩ (100 µS), 4.20 kΩ (200 µS)
     -
     - extracted core, run R
   * - gm·R_B at code 16
     - tt, gm of run T, R_B of run R
     - 0.926 (100 µS), 0.829 (200 µS)
     -
     - extracted, runs T and R
   * - Trim span in R_B, switches counted
     - code 0 and code 31 against code 16
     - +28.9 % and -27.4 % at tt. At least 27.2 % either way at every corner (ff)
     - ≥ 20 % either way
     - extracted core, runs R and CI
   * - Trim step (LSB)
     - one code
     - 1.88 % of R_B at code 16 (tt, both ranges). 1.64 % in gm from code 16 to 17 (200 µS, tt)
     -
     - extracted, runs R and T
   * - Lowest working supply
     - start-up, trim and sinks, ss at -40 C and tt, nominal sample
     - 1.30 V or below (the sweep stops at 1.30 V)
     -
     - extracted, run SW
   * - Area of the drawn core
     - atigm_core (loop, test access, trim array, start-up, enable and power-down switches)
     - 130.2 × 190.9 µm, 24,850 µm²
     -
     - layout, run CI cells
   * - Area of the drawn bias generator
     - atigm_casbias (copies on pg, diode stacks of vcn, vcp, vcs and nbo, power-down switches)
     - 55.3 × 28.6 µm, 1,580 µm²
     -
     - layout, run CI cells
   * - Area of C1
     - atigm_c1 (six 30 × 30 µm MIM plates)
     - 64.9 × 97.9 µm, 6,358 µm²
     -
     - layout, run CI cells
   * - Area of one sink
     - atigm_sink (two bottom units and their cascodes); the IP has four
     - 12.2 × 17.6 µm, 216 µm²
     -
     - layout, run CI cells
   * - Area of the macro
     - atigm (the four cells and the wires between them)
     - 130.2 × 301.9 µm, 39,311 µm²
     - goal 40,000 µm² (project)
     - layout, run CI macro
   * - Model against the transistors (model_gm)
     - tt, every code at 27 C and codes 0, 4, 10, 22, 28 and 31 from -40 to 85 C, both ranges,
       136 points
     - -0.64 % to +0.62 % (worst in the 200 µS range, code 0 at 85 C). Fitted and compared at ss
       and ff as well: -0.69 % to +0.67 % and -0.59 % to +0.79 %
     - ±2 % at tt
     - model against extracted, run M

R_B sits below the nominal 10 kΩ and 5 kΩ at code 16 because gm·R_B is below one. That comes from
M2's body effect (its source sits on rb, above vss), and gm·R_B is lower still in the 200 µS range,
where M1 and M2 run at a higher inversion level. The trim array's string B is a scaled copy of
string A, so that code 16 centres both ranges. The cells add up to 33,650 µm² with four sinks,
and the macro to 39,311 µm² (run CI macro).

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - View
   * - CI
     - ``signoff run signoff/atigm.toml`` in the last CI run, on a clean clone at commit b1fc17c
       (results table of the README)
     - extracted
   * - CI cells
     - ``signoff run signoff/CELL.toml`` for atigm_core, atigm_casbias, atigm_c1 and atigm_sink in
       the same CI run
     - each drawn cell, DRC, LVS, extraction and its own row
   * - CI macro
     - ``signoff run signoff/atigm_macro.toml`` in the same CI run
     - atigm and atigm_open, DRC, LVS, LEF, extraction, trim_span and the area goal
   * - T
     - the trim bench's nominal runs at 27 C inside run CI (``signoff sim signoff/atigm.toml trim
       --corner CORNER --samples 0`` gives the same)
     - extracted
   * - TS
     - ``signoff sim signoff/atigm.toml trim --corner CORNER --samples 30 --at vdd=1.8`` for tt, ss
       and ff
     - extracted
   * - D
     - ``signoff sim signoff/atigm.toml drift --corner CORNER`` for tt, ss and ff, run by ``make
       datasheet``
     - extracted
   * - S16
     - ``signoff sim signoff/atigm.toml startup --corner tt``, operating point before the
       transient, run by ``make datasheet``
     - extracted
   * - R
     - the rspan bench at tt inside run CI (``signoff sim signoff/atigm.toml rspan --corner tt``)
     - extracted core alone
   * - SW
     - ``make supply-sweep`` (Crossings and supply sweep, "Supply sweep")
     - extracted
   * - M
     - ``signoff sim signoff/atigm.toml model --corner CORNER`` for tt, ss and ff, run by ``make
       datasheet``
     - model, fitted at the corner it runs at, against the extracted core
   * - G
     - ``signoff sim signoff/atigm.toml gain --corner CORNER`` for tt, ss and ff, run by ``make
       datasheet``
     - extracted

Runs D, S16, M and G, and the curves, were made by the run and plot steps of ``make datasheet``
(``scripts/datasheet.py``) at commit c20c440, and run TS at commit ac867af, both on the circuit
before the bias generator, C1 and the sinks were drawn: the core drawn, the other cells schematics
with estimated wire loads between them, and each sink unit one 14 µm device. Run SW was made on the
same circuit, at commit 32c9af0. They were not run again on the drawn cells. The drawn sinks, whose
units are two 7 µm fingers, deliver about 1 % less current at the same bias (design notes, "Sink
units drawn as 7 um fingers"); the figures of run CI, T and R are on the drawn cells.

Uses
----

Atigm can bias a receive stage in two ways, and the choice decides what the stage's gain follows.

After the 27 C trim, M1's gm is an absolute value, within ±4 % of 100 µS or 200 µS at every
corner (table above). This is the use for an inductively degenerated LNA, whose input resistance
gm·Ls/Cgs must stay at 50 Ω whatever the process. A stage whose gain is gm·R_L with a res_high_po
load then carries R_L's own process spread, which was +13.6 % at ss and -14.6 % at ff against tt
in run G.

Left at code 16, Atigm's gm is f0/R_B (see Model), so the same stage has a gain of f0·R_L/R_B.
R_L and R_B are the same poly, so their process spread cancels, and the gain follows the ratio of
two resistors. This is the use for a stage whose gain is set by a resistive load, such as a mixer
or a baseband amplifier. Nothing is trimmed, so the loop's own mismatch stays in the gain. Over
the 30 mismatch samples of run TS at tt the trim kept codes 12 to 18, so that mismatch moves gm by
up to four trim steps (about 7 %) from code 16.

We measure both uses with the gain bench, which builds the stage as a user would. iout0 feeds a
diode-connected PMOS (the load every bench puts on an output), and a 1:1 PMOS copy mirrors its
current into an NMOS diode that is a copy of M1 (nfet_01v8, 15 µm by 4 µm). A second copy of M1 on
the same gate drives R_L to vdd. R_L is the kit's res_high_po, 5.73 µm wide like R_B's units,
with its length set from the kit's sheet resistance for 1/gm:

.. list-table::
   :header-rows: 1

   * - Range
     - R_L, drawn
     - R_L at tt, 27 C
     - Trim code at tt, ss, ff
   * - 100 µS
     - 10 kΩ, 175 µm long
     - 9.985 kΩ
     - 16, 23, 7
   * - 200 µS
     - 5 kΩ, 86.86 µm long
     - 4.993 kΩ
     - 17, 23, 8

The gain is read at 10 kHz from an ac source in series with the amplifier's gate. The bench
checks that the output is inverted and that 1 kHz and 100 kHz agree with 10 kHz within 0.1 %
(the worst point was within 0.0006 %). Each corner runs at its own supply, and the temperature is
swept from -40 to 85 C in 5 C steps and at 27 C. The process columns compare the gain at 27 C with
that at tt, and the temperature columns give the deviation of largest magnitude from the gain at
27 C at the same corner. Every figure comes from run G, nominal sample.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 10 10 11 11 11

   * - Use
     - Range
     - Gain at tt, 27 C
     - ss against tt
     - ff against tt
     - Over temperature, tt
     - Over temperature, ss
     - Over temperature, ff
   * - Trimmed
     - 100 µS
     - 1.093
     - +12.89 %
     - -13.16 %
     - +1.06 %
     - +0.55 %
     - +1.59 %
   * - Trimmed
     - 200 µS
     - 1.053
     - +12.08 %
     - -14.21 %
     - +2.75 %
     - +2.46 %
     - +2.99 %
   * - Code 16
     - 100 µS
     - 1.093
     - +0.70 %
     - -2.13 %
     - +1.06 %
     - +0.49 %
     - +1.71 %
   * - Code 16
     - 200 µS
     - 1.037
     - +1.93 %
     - -3.07 %
     - +2.68 %
     - +1.99 %
     - +3.29 %

The gain is highest at -40 C, except at ss in the 100 µS range, where the curve is flat to 0.6 %
and highest at 85 C. At code 16 the gain moves by +0.70 % and -2.13 % over process in the 100 µS
range and by +1.93 % and -3.07 % in the 200 µS range, against about ±12 % after the trim. The ratio R_L/R_B does not cancel everything, because
gm·R_B itself rises with R_B as the loop runs at a lower inversion level (the model's power p).
Taken with M1's own gm, gm·R_L at code 16 is 0.993 at tt, +1.6 % at ss and -2.5 % at ff in
the 100 µS range, and 0.985, +2.0 % and -2.8 % in the 200 µS range (run G, gm_rl_code16_low and
gm_rl_code16_high).

The stage's gain lies above gm·R_L taken with M1's gm. Its PMOS copy and its amplifier work at
higher drain-source voltages than the diodes they copy, so each carries more current than the
device it copies. The amplifier's gm is above M1's by 8.3 to 11.5 % in the 100 µS range and by
4.5 to 5.9 % in the 200 µS range, over tt, ss and ff and both uses (run G, the gm_copy figures).
This error adds to the trimmed gm's. Where the absolute gm matters, the copy that biases
the LNA's input device should run at M1's current density and at a drain voltage near its diode's,
for example through a cascoded mirror.

.. figure:: datasheet_gain.png

   Gain of the stage against temperature at tt, ss and ff, each at the corner's supply, after the
   27 C trim (solid, at the code that the corner's trim kept) and at code 16 (dashed), run G. In
   the 100 µS range the trim keeps code 16 at tt, so the two tt curves lie on each other.

Noise, supply rejection and matching
------------------------------------

These figures describe what the bias does to the stages it feeds. They are characteristics, not
limits of the specification, and no CI row checks them. Each run trims the part at 27 C with the
tester's procedure (the same search as the trim bench), then holds iout0 at 0.9 V through a 0 V
source in place of its load and reads that source's current. The supply rejection runs on the
extracted macro, with every cell drawn. The noise and matching runs have the core extracted and the
bias generator, C1 and the sinks as schematics.

Output noise
~~~~~~~~~~~~

A 1 Ω current-controlled voltage source on the holding source's current is the output of an
ngspice noise run, so its noise voltage reads directly as iout0's current noise in A/√Hz. The
density falls about as 1/√f up to some 10 kHz, which is the transistors' flicker noise, and more
slowly above that. The integrated figure is the rms current from 1 kHz to 10 MHz, taken from the
density as a power law between the points of the sweep (20 a decade), and given relative to the
output current.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - iout0 noise, tt, trimmed
     - 100 µS range
     - 200 µS range
     - Source
   * - Output current
     - 6.98 µA (code 16)
     - 23.33 µA (code 17)
     - run N
   * - Noise density at 1 kHz
     - 38.2 pA/√Hz
     - 99.5 pA/√Hz
     - run N
   * - Noise density at 100 kHz
     - 8.32 pA/√Hz
     - 18.5 pA/√Hz
     - run N
   * - Noise density at 1 MHz
     - 5.44 pA/√Hz
     - 11.3 pA/√Hz
     - run N
   * - Integrated, 1 kHz to 10 MHz
     - 12.8 nA rms, 0.183 % (1833 ppm)
     - 28.9 nA rms, 0.124 % (1240 ppm)
     - run N

The kit's res_high_po model makes thermal noise only. A .noise run on one segment of R_B gives
exactly 4kT/R, as a plain resistor of the same value does (benches/block/res_noise.sp at tt), and
the model has no flicker term, so any 1/f noise of the poly itself is not in these figures.

The bias generator's branches run at a quarter of the unit current, and the sinks copy the nbo
diode four times, so the diode's own noise reaches the outputs with a gain of four. With the
branches at half the unit current and a gain of two (run N at commit 84593ea) the density at 1 kHz
was 30.9 and 82.5 pA/√Hz and the integrated noise 1668 and 1049 ppm. The quarter current costs
21 to 24 % in density at 1 kHz and 10 to 18 % in integrated noise, for 24 µA less supply current.

.. figure:: datasheet_noise.png

   Current noise density of iout0 at 0.9 V, tt, each range at its trimmed code (run N).

Supply rejection
~~~~~~~~~~~~~~~~

An ac source of 1 V on the IP's vdd drives the run, while the loads' supply, en, rng and the trim
pins stay quiet. The table gives iout0's change per volt of ripple, in µA/V and relative to its
current. The low-frequency value is checked in the same run against a 10 mV step on vdd, which must
agree within 5 %. Up to about 10 kHz the loop holds the current, at 0.36 to 1.6 %/V. Above that
the change rises, and at 1 MHz a ripple of 10 mV moves the current by 0.13 to 0.34 %. Where a
stage's gain must not follow the supply, ripple above about 10 kHz should be kept off vdd.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 20 20 22

   * - Corner
     - Range
     - iout0
     - 10 kHz
     - 1 MHz
     - 100 MHz
   * - tt
     - 100 µS
     - 6.88 µA
     - 0.066 µA/V, 0.96 %/V
     - 1.89 µA/V, 27.5 %/V
     - 2.29 µA/V, 33.3 %/V
   * - tt
     - 200 µS
     - 23.07 µA
     - 0.118 µA/V, 0.51 %/V
     - 3.42 µA/V, 14.8 %/V
     - 6.06 µA/V, 26.3 %/V
   * - ss
     - 100 µS
     - 5.79 µA
     - 0.090 µA/V, 1.56 %/V
     - 1.97 µA/V, 34.1 %/V
     - 2.35 µA/V, 40.6 %/V
   * - ss
     - 200 µS
     - 18.06 µA
     - 0.153 µA/V, 0.85 %/V
     - 3.42 µA/V, 18.9 %/V
     - 5.98 µA/V, 33.1 %/V
   * - ff
     - 100 µS
     - 7.91 µA
     - 0.054 µA/V, 0.68 %/V
     - 1.91 µA/V, 24.1 %/V
     - 2.20 µA/V, 27.8 %/V
   * - ff
     - 200 µS
     - 26.93 µA
     - 0.097 µA/V, 0.36 %/V
     - 3.42 µA/V, 12.7 %/V
     - 5.84 µA/V, 21.7 %/V

Each corner runs at its own supply and temperature (tt 1.8 V and 27 C, ss 1.62 V and -40 C, ff
1.98 V and 85 C). The run's own trim kept codes 16 and 17 at tt, 23 at ss, and 7 and 8 at ff. All figures
are from run P.

.. figure:: datasheet_psrr.png

   Change of iout0 per volt of ripple on vdd at tt, ss and ff, each range at its trimmed code
   (run P).

The ripple reaches the current through the sink gates (nbo). A block deck on the schematic at tt
(``python3 scripts/block.py benches/block/psrr_nodes.sp tt`` at commit 1ba401a, 200 µS range, code
16) gives 4.6 mV on nbo per volt on vdd at 1 MHz and 13.6 mV/V at 100 MHz, which the sinks' gm turns
into 1.60 and 4.47 µA/V. Near 1 MHz the loop no longer holds pg to vdd (pg moves by 5.7 mV per volt
against vdd), so the PMOS copy that feeds nbo passes part of the ripple on. Above a few MHz the
ripple also couples onto nbo through capacitance. With the bias branches at half the unit current,
where the PMOS copy on nbo was twice as wide, the same deck gave 25 mV/V at 100 MHz, and 20 pF added
from nbo to vss in a scratch copy of it cut the 100 MHz figure from 8.39 to 1.00 µA/V but the 1 MHz
figure only from 1.76 to 1.40 µA/V. The extracted macro gives more than the schematic deck, 3.42
against 1.60 µA/V at 1 MHz and 6.06 against 4.47 µA/V at 100 MHz (tt, 200 µS range, codes 17 and
16), so what the extraction adds (the wiring's capacitance and the drawn devices' own geometry)
raises the coupling, by about 2.1 times at 1 MHz and 1.4 times at 100 MHz. That rise was not broken
down further.

Output matching
~~~~~~~~~~~~~~~

Each output is a separate sink, so the four currents differ by the sinks' own mismatch. All four
outputs are held at 0.9 V, and each sample gives the four currents' deviations from their own mean.
The pooled sigma counts three degrees of freedom in each sample, so it is one output's own sigma.
Two outputs differ by √2 times that.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Outputs against their mean, tt, trimmed, 30 samples
     - 100 µS range
     - 200 µS range
     - Source
   * - Sigma of one output
     - 0.93 %
     - 0.71 %
     - run MC
   * - Largest deviation seen
     - 2.47 %
     - 1.91 %
     - run MC
   * - Mean output current over the samples
     - 6.53 to 7.69 µA (codes 12 to 18)
     - 21.9 to 24.8 µA (codes 14 to 18)
     - run MC

The four sinks share nbo and vcs, so the bias generator's own mismatch moves all four together
and only the sinks' mismatch is left in the spread. Most of it is that of the bottom devices, which
run at a gm/ID of about 18 so that the outputs work down to 0.4 V.

.. list-table:: Runs of this section
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - View
   * - N
     - ``signoff sim signoff/atigm.toml noise --corner tt -j 1``
     - extracted core
   * - P
     - ``signoff sim signoff/atigm.toml psrr --corner CORNER -j 1`` for tt, ss and ff
     - extracted macro, every cell drawn
   * - MC
     - ``signoff sim signoff/atigm.toml match --corner tt -j 1 --samples 30``, pooled by
       ``python3 -m measure.matching FOLDER --samples 30``
     - extracted core, 30 mismatch samples (seeds 1 to 30)

Runs N and MC were made by ``scripts/datasheet.py run --bench noise --bench match`` at commit
c20c440, on the circuit before the bias generator, C1 and the sinks were drawn, and were not run
again on the drawn cells. Run P was made by ``scripts/datasheet.py run --bench psrr`` at commit
1ba401a, and its plot by ``scripts/datasheet.py plot --plot psrr``.

Power-down
----------

en is a static CMOS level at vdd like the other pins. With en at vss, every branch of the IP and
every output carries no current, and the IP draws only the leakage of its off devices from vdd
(see the table above). The test pins keep their use, and rng and the trim pins may change while
the IP is powered down. No state is kept, so nothing has to be written again at wake.

When en rises, the start-up pulls the loop out of zero current and lets go before the mirror node
passes its operating point, so iout0 settles within 1 % without overshoot (see the wake curve
below). The blocks biased from the outputs should be enabled once the wake time has passed. When
en falls, the outputs drop below 1 % of their current within the sleep time. An LNA biased from an
output therefore sees its bias come and go within a few µs of en.

en needs no clean edge. It reaches only a Schmitt trigger, and every power-down switch and the
start-up take its outputs, so no switch is half on while the start-up is armed. The thresholds, from
a slow en ramp through 1 kΩ on the buffer alone (``python3 scripts/block.py
benches/block/enable.sp CORNER``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising (V)
     - Falling (V)
     - Hysteresis (V)
     - Supply current with en in the band, peak (µA)
   * - tt, 1.8 V, 27 C
     - 1.10
     - 0.51
     - 0.59
     - 12.7
   * - ss, 1.62 V, -40 C
     - 1.04
     - 0.40
     - 0.65
     - 8.9
   * - ff, 1.98 V, 85 C
     - 1.20
     - 0.59
     - 0.61
     - 33.4
   * - ff, 1.98 V, -40 C, high-resistance poly
     - 1.22
     - 0.53
     - 0.68
     - 23.7

The driver must take en above 1.22 V to run the IP and below 0.40 V to power it down. A glitch
too short to switch the trigger leaves the IP running, and a runt that stays above the falling
threshold (0.4·vdd for 2 µs) is ridden out. A longer low pulse powers the IP down for its length,
and it is running again within 4.25 µs (ss) of the trigger's last edge, with at most
0.50 % (ff_rhigh_cold) of overshoot, after pulses of 5 ns to 2 µs and after en has fallen and risen over
100 µs each way, in both ranges at codes 0 and 31 at every corner (run CI). Slower edges were not
run.

Trim procedure
--------------

Atigm is trimmed once, at 27 C and vdd = 1.8 V, with its outputs on their loads. Each range is
trimmed on its own, with rng set to that range, and gives its own code. The tester measures gm of
the replica MR, which sits in M1's matched row with its own cascode, so that its drain follows
M1's. Hold td at 1 V with a source that reads its current, and take these steps for each code that
the search visits:

1. Set the trim pins to the code. Set tst = 1, then read V0 at tg with the voltmeter and I0 at td.
2. Set tst = 0 and drive tg from the source. Force tg at V0 - 5 mV and at V0 + 5 mV and read the
   td current at each. The slope S is their difference over 10 mV. Force tg at V0 and read the td
   current I.
3. Force tg at V1 = V0 + (I0 - I)/S, where the td current equals I0 again. Then force V1 - 5 mV and
   V1 + 5 mV. The tester's gm is the difference of the td currents at these two over 10 mV.

Every forced voltage is the source's setting nearest the one asked for. Step 3 takes the 10 mV
step around the point where MR carries the current read with tst = 1, so only the ammeter decides
where the step is taken, and an offset between the voltmeter and the source drops out.

The code is found by a binary search, since gm rises with the code:

1. Start with the bounds -1 and 32.
2. While the bounds are more than one code apart, measure the code halfway between them (rounded
   up, so the first is code 16). A gm below the target makes that code the lower bound, and any
   other gm makes it the upper bound. At most six codes are measured.
3. Keep whichever of the two bounds has its gm nearer the target. A bound outside 0 to 31 is never
   kept. On a tie keep the code nearer 16.

The target is the tester's gm, not the reference gm. It is 98.3 µS in the 100 µS range and
198.2 µS in the 200 µS range. MR's cascode lets MR's drain fall a little as the step raises its
current, so the tester reads gm 1.7 % and 0.9 % below M1's, and the targets take that out. For
example, at tt the 100 µS range keeps code 16 (M1 at 99.48 µS) and the 200 µS range keeps code 17
(200.47 µS, run T).

Store both codes. In use, set rng and the trim pins together: the 100 µS code with rng = 0 and
the 200 µS code with rng = 1. After the trim, tie tst, tg and td to vss.

The procedure needs these instruments. The errors come from comparing the trim bench's tester model
(0.1 mV voltmeter with a 1 mV offset, 50 µV source, 1 nA ammeter) with ideal instruments on the 30
tt samples, on the schematic (Design notes, "Datasheet trim procedure"). Both chose the same codes
in every sample.

.. list-table::
   :header-rows: 1

   * - Instrument
     - Requirement
     - Error it adds to gm
   * - Ammeter on td
     - 1 nA resolution, gain within 0.1 %
     - up to 0.10 % (σ 0.04 %) at 100 µS and 0.04 % (σ 0.02 %) at 200 µS from the resolution, plus
       the gain error
   * - Source on tg
     - 50 µV resolution, the 10 mV step within 10 µV
     - 0.1 % for each 10 µV of step error
   * - Voltmeter on tg
     - 0.1 mV resolution, input resistance of 1 GΩ or more, offset against the source up to 1 mV
     - none seen, because the procedure removes the offset

The replica's own mismatch against M1 remains after the trim. Its sigma is about 0.51 % in the
100 µS range and 0.24 % in the 200 µS range at tt, from 200-sample trim runs on the schematic and
the extracted core (design notes, "The replica's mismatch is a 30-sample figure, not a finger
effect"); the 30 samples of run TS give 0.43 % and 0.20 %. It is the largest term of the trimmed
gm error in the table above.

Model
-----

model/atigm.va is a Verilog-A model of Atigm for OpenVAF, with the IP's ports. It is compiled with
``openvaf model/atigm.va -o atigm.osdi`` and loaded in ngspice with ``pre_osdi atigm.osdi``. The
module is named ``atigm``, and its parameter defaults are the fit at tt, so a plain ``.model
atigm_tt atigm`` gives the typical part::

   .model atigm_tt atigm
   n1 vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm_tt

The model reads en, rng and the trim pins as voltages, each on above half of vdd through a smooth
step, and en scales gm, the sinks and the loop current. It builds R_B from
the code as the array is drawn: 40 fixed units and segments of 16, 8, 4, 2 and 1 units, each with
a shim of a tenth of a unit and shunted by its switch, and in the 200 µS range string B in parallel
through its own switch. Each unit is its heads plus its body per µm times its length, and heads,
body and switches each carry their own first- and second-order temperature coefficients. The
reference gm is then

.. math::

   g_m = \frac{f_0 \, (1 + a_1 \Delta T + a_2 \Delta T^2) \, (R_B / R_{B16})^p}{R_B}

for the selected range, with ΔT from 27 C and R_B16 the array at code 16 at the same temperature.
gm·R_B rises with R_B because the loop runs at a lower inversion level, which the power p carries.
Each of iout0 … iout3 sinks gm times a fitted voltage of the same form, whose power of R_B/R_B16
also drifts with temperature and bends, and falls off below about 0.2 V. The model's gm, R_B,
R_B16 and unit current are operating-point values of the instance (``@n1[gm]``, ``@n1[rb]``,
``@n1[rb16]``, ``@n1[iref]``, and ``@n1[iloop]`` and ``@n1[idd]``). It turns on above 1.3 V, the
lowest supply of the supply sweep. It draws the IP's vdd current, outputs excluded: while running,
each range's k times the loop current plus a part quadratic in temperature, and in power-down a
floor plus a leakage activated with temperature. The floor (74 pA at tt, run M) is ngspice's gmin
across the off junctions, which the transistors show below about 0 C. The model draws nothing at
tst, tg or td, and it does not model start-up, wake, the loop's dynamics or mismatch. It is
continuous-time only.

The model bench fits every parameter at the corner it runs at, from block runs of the extracted
core: R_B with the core unpowered at codes 0, 16 and 31 in both ranges at -40, 27 and 85 C, which
sets the heads and body (from the two strings' unit lengths of 1.68 and 1.15 µm), the switches and
their temperature coefficients, and the whole IP at the same codes and temperatures, which sets
f0, a1, a2 and p of each range. The supply current is fitted from settled transients of the whole
IP at the same temperatures, running at codes 0, 16 and 31 and in power-down from the en = 0
operating point. The fit at tt (run M):

.. list-table::
   :header-rows: 1

   * - Parameter
     - 100 µS range
     - 200 µS range
   * - f0 (gm·R_B at code 16, 27 C)
     - 0.925
     - 0.830
   * - a1, a2 (per C, per C²)
     - -1.45e-4, 7.30e-7
     - -3.55e-4, 9.97e-7
   * - p
     - 0.122
     - 0.139

The unit's heads are 72.8 Ω and its body 56.6 Ω/µm at 27 C, and the switches 755 Ω·µm (9.6 Ω for a
string A switch), with first-order coefficients of 1.0e-4, 5.0e-4 and 3.1e-3 per C. The whole set,
at each corner, is in the model bench's run folder (model_params.txt). The model's gm is within
-0.64 % to +0.62 % of the transistors at tt and its sink current within ±1.1 %. Against the
transistors it is best at 27 C (within -0.14 to +0.23 % at every code) and worst at codes 0 and 31 at the
ends of the temperature range, where p changes a little with temperature. Its supply current is
within -1.03 to +0.79 % of the transistors while running and within -0.93 to +0.48 % in power-down, at codes 8 and
24 at 27 C and at -15 and 60 C, which the fit did not use (run M at tt; no row judges these).

Curves
------

The plots are made by ``make datasheet`` (scripts/datasheet.py), which runs each bench with
``signoff sim signoff/atigm.toml BENCH --corner CORNER`` and draws from what the runs leave. The
transistor curves are on the extracted core.

.. figure:: datasheet_gm_code.png

   Reference gm against trim code at tt and 27 C, transistors and the model, and the model's error
   at every code (27 C) and at codes 0, 4, 10, 22, 28 and 31 from -40 to 85 C (model bench at tt).

.. figure:: datasheet_gm_temp.png

   Reference gm against temperature after the 27 C trim at tt, ss and ff, each at the corner's
   supply and at the code its trim kept (drift bench), with the model fitted at the same corner
   (model bench at tt, ss and ff).

.. figure:: datasheet_loop_gain.png

   Loop-gain magnitude with 3 pF across R_B at the worst case of the loopgain bench's runs at tt,
   ss and ff (codes 0 and 31 in both ranges), which is ff, 200 µS range, code 31 with a peak of
   0.694.

.. figure:: datasheet_startup.png

   iout0 during a 10 µs supply ramp from 0 V at tt, ss and ff, code 16 (startup bench). The
   dashed line marks the end of the ramp, and the legend gives each operating point.

.. figure:: datasheet_wake.png

   iout0 when en rises from 0 to 1 in 10 ns with vdd up, at tt, ss and ff, code 16 (wake bench).
   The dashed line marks the en edge, and the legend gives each final value and wake time.

.. figure:: datasheet_sink.png

   iout0 against its voltage at tt and ss, codes 16 and 31 (sink bench), and its change from the
   current at 0.9 V.

.. figure:: atigm_layout.png

   Plan view of the macro, 130.2 × 301.9 µm (layout/plot.py, called by the generator): the core at
   the bottom, C1 at the upper left, the bias generator and the four sinks at the upper right.

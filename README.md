# Atigm

Atigm is a constant-gm bias generator for the receive chain of a low-power radio on SKY130 at 1.8 V.
A beta-multiplier loop with a 1:4 NMOS pair forces the transconductance of its unit NMOS M1 to
1/R_B, where R_B is a trimmed res_high_po network. The reference gm is 100 µS or 200 µS, chosen by
the rng pin, so LNA and mixer gain track one on-chip resistor instead of process. A wide-swing
cascode bias generator biases the loop's cascodes and four cascoded NMOS sinks, which hand copies of
the unit current to the blocks that use it. A MIM capacitor C1 at the PMOS mirror node keeps the
positive-feedback loop stable with 3 pF across R_B, and a start-up circuit pulls every branch out of
the zero-current state. A replica of M1 on three test pins lets a tester measure gm and choose each
range's trim code at 27 C. The pin en powers the IP down between bursts: every branch and output
then carries no current, and the IP wakes within a few µs when en rises. en reaches only a Schmitt
trigger, and every glitch, runt and slow edge of the rewake bench ends in the running state.

The [Atigm datasheet](doc/datasheet.rst) is written for users of the IP, with its characteristics,
trim procedure and curves.

Atigm is one drawn macro, 130.2 × 301.9 µm, with a LEF for placement. Every block is drawn by a
short gdstk script of its own that places the kit's devices for their matching and puts each net on
a track that it lists: the core (loop, test access, R_B trim array, start-up and enable), the
cascode bias generator, C1 and the output sink. layout/atigm.py assembles the macro from them and
wires them on planned tracks, and writes atigm_open beside it, the same macro with the loop open
between pd and pg for the loop-gain bench. Every cell and both macros pass DRC in KLayout and Magic
and LVS, and every bench simulates the macro's extraction (capacitance only).
A Verilog-A model of gm against temperature, range and trim code, fitted
from block runs at each corner, stands for the IP in system simulations.

Beyond the specification, a first cut of a self-trim searches the trim code on chip at every wake
against one external resistor, by measuring M1 itself: the top cell atigm_cal, with a search
block in hand-written SPICE and a sequencer in SystemVerilog that the benches run inside ngspice
(section "Self-trim (first cut)"). It is not drawn yet, and atigm, the product for cal = 0, is
unchanged.

## Block diagram

```
 vdd ──┬───────────────────────────────────────────────────────────────────┐
       │ atigm_core (drawn)                                                │
       │   loop: MP1, MP2 1:1 pfet_01v8_lvt, cascoded on vcp               │
       │         M1 (1 unit) : M2 (4 units), cascoded on vcn               │
       │         MP2's diode node leaves as pd and returns as pg           │
       │   test access: replica MR of M1, gate on tg, cascode on vcn,      │
       │         drain on td; switch from nb to tg, gate on tst            │
       │   M2's source on rb ── trim array: string A ‖ (rng) string B      │
       │         fixed part + segments of 16, 8, 4, 2, 1 LSB,              │
       │         each shunted by an NMOS switch on trim4..trim0            │
       │   start-up: half of MP1 on pg against a weak pull-down; kick =    │
       │         NOR(sense, enb) turns on the injector pulling pg low;     │
       │         half of MP1 under its own cascode on vcp senses the       │
       │         loop's current, kick_vcp pulls vcp low while it is cut    │
       │   enable: Schmitt trigger on en makes enbuf and enb; pg's pull-up │
       │         on enbuf, nb's pull-down and the start-up's hold on enb   │
       ├───────────────────────────────────────────────────────────────────┤
       │ atigm_casbias (drawn): vcn, vcp, vcs, nbo from copies on pg,      │
       │         each branch at I_ref/4; power-down switches pull vcp to   │
       │         vdd, vcn, vcs, nbo to vss                                 │
       │ atigm_c1 (drawn): cap_mim_m3_1, 10.8 pF, from pg to vdd           │
       └──────┬────────────────────────────────────────────────────────────┘
              nbo, vcs ──► 4 × atigm_sink (drawn) ──► iout0 .. iout3
 atigm (drawn macro): pd joined to pg, the cells above wired on planned tracks, pins at its edges

 atigm_cal (self-trim, first cut, not drawn)
   atigm_open (drawn): atigm with pd, pg, rb, nb, enbuf and kick_vcp on pins
   atigm_search (hand-written SPICE):
     pd-pg switch ── opens to freeze pg on C1 for a decision
     chord sources on pg (I_ref/4, cascoded) ──► nb (state B) or rxi (state A)
     rxi ── threshold resistor ── rext pin ── R_ext 10.0 kOhm to vss (board)
     comparator: nb and rxi on 10 pF a side, correlated double sampling, latch ──► cmp
     ring oscillator on a copy of pg, gated by run ──► clk
     always-on: reset from enbuf and kick_vcp, gates on the sequencer's lines, code mux by cal
   atigm_seq (SystemVerilog, through d_cosim in the benches): clk, cmp ──► trial code, states,
     stored codes of both ranges ──► code mux ──► atigm_open's trim and rng; done, err, code0..4
```

| Cell | Contents | Views | Size |
|---|---|---|---|
| atigm_core | loop with the test access, trim array, start-up, enable buffer and the power-down switches of pg and nb | hand-written SPICE, one block a file in spice/ (trim array typed out by scripts/rtrim.py); layout by layout/atigm_core.py | 130.2 × 190.9 µm, 24,850 µm² |
| atigm_casbias | wide-swing cascode bias generator with its power-down switches | hand-written SPICE; layout by layout/atigm_casbias.py | 55.3 × 28.6 µm, 1,580 µm² |
| atigm_c1 | C1, six 30 × 30 µm MIM plates | hand-written SPICE; layout by layout/atigm_c1.py | 64.9 × 97.9 µm, 6,358 µm² |
| atigm_sink | one cascoded NMOS sink | hand-written SPICE; layout by layout/atigm_sink.py | 12.2 × 17.6 µm, 216 µm² |
| atigm | the core, the bias generator, C1 and four separate sink instances, pd joined to pg | hand-written SPICE (spice/atigm.spice); layout and LEF by layout/atigm.py | 130.2 × 301.9 µm, 39,311 µm² |
| atigm_open | atigm with the loop open between pd and pg, and pd, pg and rb on pins, for the loop-gain bench, and nb, enbuf and kick_vcp on pins for the self-trim | hand-written SPICE (spice/atigm_open.spice); layout and LEF by layout/atigm.py | as atigm |
| atigm_cal | the self-trim's first cut: atigm_open, the search block and the sequencer | hand-written SPICE in spice/selftrim/, one block a file; the sequencer in rtl/ | not drawn |

Each layout script writes build/layout/CELL.gds, and each leaf has its own sign-off configuration,
signoff/CELL.toml, with DRC, LVS, extraction, one row on the cell alone and a planted layout fault
that LVS catches. signoff/atigm_macro.toml does the same for atigm and atigm_open, with their LEF
(written by Magic), trim_span on atigm_open, unpowered, and the area goal of 40,000 µm². The sizes
are those of the CI run at commit b1fc17c. The cells add up to 33,650 µm²; the macro's wiring and
the space around C1 take the other 5,660 µm².

![atigm layout](doc/atigm_layout.png)

The plan views are drawn by `make layout-png` (layout/plot.py) from the GDS. The macro, from the
bottom: the core, then a channel of thirteen met4 tracks, one a net, that the core's nets reach on
met3 from where their tracks start; above it C1 at the left, with its pg strap along the channel,
and at the right the bias generator with the four sinks abutted above it. Between C1 and the bias
generator ten met3 lanes, one a net, carry the channel's nets up to the bias generator's ports, and
nbo, vcs and vss on to the sinks' straps. vdd and vss run as straps from the channel to every cell,
vdd on up to its pin. The pins sit at the edges: vss, tg, tst and en on met4 at the left, td on met4
at the right, trim4 to trim0 and rng on met3 at the bottom (x = 124.97 to 128.97 µm), and vdd on met3
and iout0 to iout3 on met2 at the top (x = 67.53 and 84.24 to 120.96 µm). The LEF gives each pin's
shape. The macro's top cell labels again every net that a bench or the gm reader finds by name
(nb, pg, enb, enbuf, vcn, vcp, nbo, vcs, M1's drain and both kicks), because a layout-fault run
keeps only the top cell's labels (design review, P6). 130.2 × 301.9 µm, 39,311 µm², inside the goal
of 40,000 µm² in signoff/atigm_macro.toml.

![atigm_core layout](doc/atigm_core_layout.png)

The core, from the
bottom: the R_B trim array, 18 rows of 16 res_high_po units from one generator call each, strings
A and B alternating row by row with a dummy at each end of every row, inside one implant and one
tap ring. Each string snakes through its rows, unit to unit on met1 across the heads, and steps to
its next row on a met3 lane at the side. The taps leave across the heads on met2 to their own lanes
on the right, where the eleven switches stand in one column beside the segments, and the gate
lanes beyond them carry trim0 to trim4 and rng. Above the array, M1, the replica MR and M2's four
units stand in one common-centroid row with dummies, with their cascodes beside them in the same
order; then the NMOS of the start-up and the enable buffer, the test switch and nb's pull-down;
then the start-up's PMOS, its two sense copies beside MP1 and MP2 interdigitated, the enable
buffer's PMOS and pg's pull-up; and on top the cascode of the start-up's cascoded copy beside MP1c
and MP2c interdigitated, wired in the channel below it. Each row's channel holds the met1 tracks
that the script lists for it, and nets that reach more than one row run on listed met2 trunks at
the right. The core is 24,850 µm², inside the goal of 25,000 µm² in signoff/atigm_core.toml, and
half the 52,086 µm² of the layout before it, whose channel router and separate guard rings took
most of the area (design notes, "The core redrawn on listed tracks").

![atigm_casbias layout](doc/atigm_casbias_layout.png)

The bias generator: a PMOS row in one n-well under a vdd rail (vcp's pull-up, its triode pair and
diode, the three copies on pg and nbo's cascode), the NMOS diode stacks in a row on a vss rail, and
each signal net on a listed met1 track in the channel between them. The copies on pg are single
10 µm fingers like MP1's, side by side between dummies rather than interdigitated, because split
into narrower fingers they carried 6 % more current than MP1's fingers at the same bias (design
notes, "Copies on pg split finer than MP1").

![atigm_c1 layout](doc/atigm_c1_layout.png)

C1: six MIM plates in one 2 × 3 array, the bottom plates on one met3 sheet down to the vdd strap
and the top plates linked on met4 up to the pg strap. The macro turns it over, so that the pg strap
runs along the channel.

![atigm_sink layout](doc/atigm_sink_layout.png)

One sink: the two bottom units on nbo side by side, each cascode above its own bottom unit, node s
short between them, and nbo, vcs and vss along the lower edge, so that sinks placed side by side
join them.

## Ports

| Port | Direction | State in use | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate and all sources |
| en | input | vdd while running, vss in power-down | 1 runs the IP. 0 powers it down: every branch and output carries no current, and the test pins keep their use. A Schmitt trigger input: it switches on at 1.04 to 1.22 V rising and off at 0.40 to 0.59 V falling. Edges of 1 ns and of 100 µs are run |
| rng | input | static | 0 selects 100 µS, 1 selects 200 µS |
| trim0 … trim4 | input | static | R_B trim code, trim4 is the MSB. A 1 shorts its segment, so a higher code gives a lower R_B and a higher gm. Code 16 is nominal |
| iout0 … iout3 | output | into a load between 0.4 and 1.4 V | NMOS sinks, each one unit current |
| tst | input (test) | tied to vss | 1 joins nb to tg, so that a voltmeter on tg reads M1's gate voltage |
| tg | analog (test) | tied to vss | gate of the replica MR. The tester reads nb here with tst = 1, then forces it a few mV either side with tst = 0 |
| td | analog (test) | tied to vss | drain of MR through its cascode. The tester holds it at 1 V and reads its current |

rng, the trim pins and tst are static CMOS levels at vdd and drive the switch gates directly. Each range has its own
trim code, found by trimming in that range, so the trim pins must change together with rng. A code
found in one range leaves an error of about 3 % in the other at the fast corner. With tst, tg and
td at vss the test switch is off and the replica carries no current. Every bench except the trim
bench ties the three test pins to vss through 1 kΩ, and every bench except the power-down benches
ties en to vdd through 1 kΩ.

## Power-down

With en at vss, pg and vcp are pulled to vdd and nb, vcn, vcs and nbo to vss, so the loop, the
four bias branches and the sinks carry no current. Each switch sits in the block whose node it
pulls: pg's and nb's in the core, the others in the bias generator. en drives only a Schmitt
trigger in the core, followed by two inverters: enbuf (en buffered) gates the PMOS pull-ups on pg
and vcp, and enb (its complement, one stage later) gates the NMOS pull-downs and the start-up. So a
slow en edge switches every power-down switch at once, and the pull-ups are off before the start-up
is armed. The start-up's pull-down reference is off, its two sense nodes are held at vss and both
kick nets are low, so it draws nothing either. What is left from vdd is the leakage of the off devices: 35.4
nA at ff, 85 C, 1.98 V and 0.18 nA at tt (off bench in the CI run).

Waking is a start-up from zero current with vdd up. The start-up compares a copy of half of MP1's
current (gate pg) with a weak pull-down of 0.16 to 0.48 µA, mirrored from two L = 20 µm PMOS in
series, and kick = NOR(sense, enb) turns on the injector that pulls pg low. Because the PMOS side
moves first, it lets go before pg passes its operating point, so the outputs do not overshoot. A
second copy of half of MP1 sits under its own cascode on vcp against the same pull-down, so it
carries current only while the loop's cascoded path does. Its NOR, kick_vcp, turns on the injector
that pulls vcp low. After a short en pulse C1 still holds pg near its running value while vcp has
risen and cut the loop, and this second sense is what restarts it (design review, finding Q1). The copy is 3.7 times the pull-down at the lowest loop current of any
range, code and crossing (100 µS range, code 0, ff, -40 C, 1.98 V with high-resistance poly), and
kick then sits at logic zero, so the injectors leak only pA into the running loop. The earlier
start-up sensed nb with an always-on pull-up and stayed partly on there (design review, finding
P1).

The power-down benches run the extracted macro at every corner in both ranges:

| Bench | Method | Figures |
|---|---|---|
| off | en at vss from the supply ramp on, 2 ms; mean of the last 200 µs, which must agree with the 200 µs before it | iq_off_na, iout_off_na of each output |
| wake | en from 0 to 1 in 10 ns, 20 µs after the supply ramp, codes 16 and 31. The final value is the en = 1 operating point, which must be a running current with the injectors off. Otherwise wake_us is the whole 50 µs after the edge, which fails the row | wake_us, wake_overshoot_pct |
| sleep | en from 1 to 0 in 10 ns, codes 16 and 31. Each output's on-current is read from the 1 µs before the edge and must be a running current, or sleep_us is the whole 10 µs after the edge | sleep_us |
| leak | a supply ramp, then the injectors' current over M1's from the last 10 µs of a 60 µs run, codes 0 and 31 | startup_leak_pct |
| rewake | from the running IP (the en = 1 operating point), each case its own transient: en low for 5, 20, 50, 100 and 300 ns and 2 µs with 1 ns edges, en at 0.4·vdd for 2 µs, and en down over 100 µs, 2 µs low and up over 100 µs, codes 0 and 31. The clock starts at the last edge of the internal enable (enb falling or enbuf rising, the later), or at the pin's return where a pulse never moves them. The figure runs until iout0 stays within 1 % of the en = 1 operating point, which must be a running current; a case that does not start settled, was not off before a slow rise, or ends more than 0.5 % away gives the whole 6 µs or more after the edge | rewake_us, rewake_overshoot_pct |

A running current is at least half of the range's nominal gm times U_T at the run's temperature,
which each bench computes for itself: 1.29 µA in the 100 µS range at 27 C and 1.00 µA at -40 C,
twice that in the 200 µS range. No MOS carries a gm at less current than gm·U_T, whatever its
inversion level, while a dead IP leaks pA to nA. The least running output is about 3.8 µA (100 µS
range, code 0, ff, -40 C, high-resistance poly).

### What en tolerates

en reaches only the Schmitt trigger, so no switch is half on while the start-up is armed. Every
case of the rewake bench ends in the running state once en is back at vdd: glitches of 5 ns to
2 µs, a runt that stays above the falling threshold, and edges of 100 µs both ways. Slower edges
were not run. The thresholds come from a slow en ramp through 1 kΩ on the buffer alone (`python3
scripts/block.py benches/block/enable.sp CORNER`):

| Corner | Rising (V) | Falling (V) | Hysteresis (V) | Supply current in the band, peak (µA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.10 | 0.51 | 0.59 | 12.7 |
| ss, 1.62 V, -40 C | 1.04 | 0.40 | 0.65 | 8.9 |
| ff, 1.98 V, 85 C | 1.20 | 0.59 | 0.61 | 33.4 |
| ff_rhigh_cold, 1.98 V, -40 C | 1.22 | 0.53 | 0.68 | 23.7 |

A driver must take en above 1.22 V to run the IP and below 0.40 V to power it down. While en
sits between the thresholds the trigger draws up to 33 µA, so a slow edge costs current only for
the time it spends there. A pulse too short to switch the buffer leaves the IP running. A longer
one powers it down for its length, and the start-up brings it back: the output returns within 1 %
within 4.25 µs (ss) after the buffer's last edge, with at most 0.50 % (ff_rhigh_cold) of overshoot
(rewake bench, CI run).

## Trim

The trim bench chooses each range's code only from what a tester reads at tst, tg and td, and
@m[gm] of M1 only judges the result. For each code of a binary search from code 16, the tester
reads V0 on tg with tst = 1 and I0 at td, then with tst = 0 finds the tg voltage at which the td
current equals I0 and takes gm from a 10 mV step around it. It trims to a tester gm of 98.3 µS and
198.2 µS, which corrects the replica's systematic reading (-1.7 % and -0.9 %, from the finite gm
of its cascode). The instruments it needs: an ammeter on td with 1 nA
resolution, a source on tg with 50 µV resolution and a 10 mV step within 10 µV, and a voltmeter on
tg of 0.1 mV resolution and at least 1 GΩ input (an offset of 1 mV against the source is removed by
the procedure). The procedure, the instruments' error budget and the replica's error are in
doc/design_notes.rst ("The trim from the test access", "Datasheet trim procedure").

On the extracted macro at tt the trim picks code 16 in the 100 µS range and 17 in the 200 µS range,
for 99.48 µS and 200.47 µS, and code 16 before trim gives -0.52 % and -1.37 %
(`signoff sim signoff/atigm.toml trim --corner tt`, which `make typical` runs). Over the 30
mismatch samples the trimmed codes span 12 to 20 at tt, 19 to 26 at ss and 3 to 11 at ff at
1.8 V (`signoff sim signoff/atigm.toml trim --corner CORNER --samples 30 --at vdd=1.8`). The en pin changed the order of the mismatch draws, so these
spans moved from the 15 to 21, 21 to 27 and 6 to 12 of the version before it; the circuit of the
loop and the trim array did not change. The replica's error against M1 has a sigma of about 0.51 % in the 100 µS
range and 0.24 % in the 200 µS range, the largest term of the trimmed-gm budget. The 30-sample
figures scatter around it (0.54 % and 0.25 % on the extracted core at tt, 0.375 % once on the
schematic); 200-sample runs on the schematic and the extracted core agree, and the layout's two
fingers a unit match like the schematic's one device (design notes, "The replica's mismatch is a
30-sample figure, not a finger effect").

## Self-trim (first cut)

With cal = 1, Atigm searches its own trim code at every wake against one external resistor of
10.0 kΩ on the rext pin, measuring M1 itself rather than a replica, at whatever temperature the
wake happens at. This first cut is the top cell atigm_cal: the extracted atigm_open, the search
block atigm_search as hand-written SPICE (spice/selftrim/, one block a file, not drawn yet) and the
sequencer in synthesisable SystemVerilog (rtl/atigm_seq.sv), which the benches run inside ngspice
through d_cosim with Icarus Verilog. atigm, the product for cal = 0, is unchanged.

A decision at one trial code: with the loop settled, the switch between pd and pg opens, so pg
holds its running value on C1 and M1 with its cascode is a diode fed by MP1's frozen current. A
chord current of about I_ref/4, copied on pg and cascoded on a bias that freezes with pg, is
steered into rext (state A) and then into nb (state B). A comparator with 10 pF sampling
capacitors a side and correlated double sampling takes the two steps, nb's and rext's through a
threshold resistor of about 1.02 kΩ in series, and decides whether gm is above or below the
threshold. The sequencer searches each range on the complement of the code from code 31 down, five
decisions a range, and keeps the lowest code that passes a threshold half a step under the target.
A search that ends at code 0 or 31 checks rext for open and short before it raises err. Both
ranges' codes are stored, the selected range's code is applied through a code mux on the always-on
side, and done rises once the loop has settled; the clock, a current-starved ring on a copy of the
loop current, then stops. An rng change after done applies the other stored code without a new
search. With cal = 0 the pins' code is used and done rises once the loop has settled.

| Block | File | Contents |
|---|---|---|
| atigm_pgswitch | spice/selftrim/atigm_pgswitch.spice | the pd-pg switch, lvt, closed in reset and unpowered |
| atigm_chord | spice/selftrim/atigm_chord.spice | the chord sources and sink, their cascode bias, the steering into nb and rxi, the threshold resistor |
| atigm_cmp | spice/selftrim/atigm_cmp.spice | the comparator: sampling capacitors, three auto-zeroed inverter stages, latch, the open and short checks |
| atigm_osc | spice/selftrim/atigm_osc.spice | the clock, about 4 MHz, gated by run |
| atigm_aon | spice/selftrim/atigm_aon.spice | on the always-on supply: the sequencer's reset from enbuf and kick_vcp, the gates on its outputs, the code mux selected by cal |
| atigm_search | spice/selftrim/atigm_search.spice | the blocks above, and the comparator held zeroed while the switch is closed |
| atigm_cal | spice/selftrim/atigm_cal.spice | atigm_open, atigm_search and the sequencer (d_cosim, with the bridges) |
| atigm_seq | rtl/atigm_seq.sv | the sequencer; rtl/atigm_seq_cosim.sv gives it d_cosim's vector ports |

atigm_cal has the ports of atigm and these:

| Port | Direction | Description |
|---|---|---|
| cal | input, static | 1: search at every wake. 0: the trim pins' code, as after the tester's trim |
| rext | analog | external resistor to vss, 10.0 kΩ. Tied to vss when cal = 0 |
| done | output | 1 once the code in use is final and the outputs have settled; 0 in power-down, in reset and during a search |
| err | output | 1 when rext is open or shorted (checked at a rail code); that range then uses the trim pins' code |
| code0 … code4 | output | the code in use in the selected range, so that a system can store it and wake later with cal = 0 and that code on the trim pins |

The benches of the self-trim, each named as `signoff sim signoff/atigm.toml BENCH --corner CORNER`:

| Bench | What it runs | Figures |
|---|---|---|
| seq | the sequencer's self-checking Icarus testbench around a model of the loop and comparator, with the threshold resistor and the chord (89 cases: R_ext 8 to 12 kΩ in both ranges, rext open and shorted, good parts at codes 0 and 31, en and rng edges during a search, restart, cal = 0), and a reset test from x, all zeros and all ones | logic_failures, reset_unknowns |
| decide | one two-state decision at code 16 on the extracted atigm_open with the switch, chord and comparator, R_ext 5 % either side of the threshold, both ranges | decision_errors |
| states | the two states' loop-open .dc and nb's .noise, characteristic only | the residuals and noise estimate in the design notes |
| selftrim | atigm_cal on a board's pins with R_ext = 10.0 kΩ and a seeded trrandom source for the comparator's noise: one clocked transient per case (at tt: 27 C at 1.62, 1.8 and 1.98 V, and -40 and 85 C at 1.8 V, side by side; at the other corners their own supply and temperature), then M1's gm at each range's code from an operating point, and a cal = 0 run at the same code for the idle current | gm_selftrim_run, selftrim_us, selftrim_idle |
| startup_cal | a 10 µs supply ramp with en and cal tied high, the sequencer's registers started at all zeros (100 µS range) and all ones (200 µS range) | startup_cal.settle_us |

The self-trim's rows, the project's own in signoff/atigm.toml, on the extracted atigm_open with the
search block's schematic, each from `signoff sim signoff/atigm.toml BENCH --corner CORNER` at commit
21542a4 (seq with no corner); the CI run at commit 1e87fce gave the same figures:

| Row | Limit | Figure, worst and where | Status |
|---|---|---|---|
| logic_failures | 0 | 0 (89 cases, 4 of them listed misses, benches/seq/misses.txt) | met |
| reset_unknowns | 0 | 0 (9 cases) | met |
| decision_errors | 0 | 0 at every corner (4 decisions each) | met |
| gm_selftrim_run | ±4 % (goal ±2 %) | +2.62 %, tt, -40 C, 100 µS range | met; goal missed at tt and ff_rhigh_cold (pending) |
| selftrim_us | ≤ 100 µs | 93.0 µs, ss | met |
| selftrim_idle | ≤ 0.5 µA | -14 to -345 pA over the cases: no added current found | met |
| startup_cal (cal = 1, tt only) | ≤ 20 µs | 58.8 µs, registers at all ones | missed by design of the first cut (pending) |

gm_selftrim_run in each case, 100 µS and 200 µS range, with the codes found:

| Case | 100 µS | 200 µS | selftrim_us |
|---|---|---|---|
| tt, 27 C, 1.8 V | +1.15 % (17) | +0.24 % (17) | 60.5 µs |
| tt, 27 C, 1.62 V | +0.96 % (17) | +0.12 % (17) | 61.6 µs |
| tt, 27 C, 1.98 V | -0.35 % (16) | -1.28 % (16) | 60.5 µs |
| tt, -40 C, 1.8 V | +2.62 % (16) | +1.93 % (15) | 73.4 µs |
| tt, 85 C, 1.8 V | +0.02 % (18) | -2.05 % (18) | 53.1 µs |
| ss, -40 C, 1.62 V | +1.53 % (22) | +0.57 % (21) | 93.0 µs |
| ff, 85 C, 1.98 V | +1.12 % (10) | -1.07 % (10) | 44.3 µs |
| ff_rhigh_cold, -40 C, 1.98 V | +2.14 % (22) | +0.96 % (21) | 83.5 µs |

The errors follow temperature more than process: the bias generator's vcp branch, whose NMOS still
has its gate on nb, makes the decision read 8.6 to 10.7 % low from 85 to -40 C at tt (states
bench), and the threshold resistor takes up its 27 C value only (design review, S2). None of the
clocked runs logged a time reversal of the sequencer.

The comparator's noise is an estimate, since ngspice's devices make no noise in a transient: 60
and 55 µV rms at tt in the two ranges (0.91 % and 0.55 % of nb's step at 3σ), from kT/C and a
.noise run of nb with the loop open (states bench; design notes, "The comparator's noise, an
estimate"). d_cosim cannot take Icarus back over a time point that ngspice rejects, so the bridges
pass the sequencer its inputs 1 ps after their crossings, and each clocked run lists the
sequencer's input events and fails if one lies inside a time reversal (design notes, "The sequencer
ran ahead of ngspice under d_cosim").

## Model

model/atigm.va is a Verilog-A module for OpenVAF with the IP's ports. It computes R_B from the
pins as the array is drawn (40 fixed units and segments of 16, 8, 4, 2 and 1 units, each with a
shim of a tenth of a unit and shunted by its switch, string B in parallel through its own switch in
the 200 µS range), with the units' heads and body and the switches' on-resistance each scaled by
their own temperature coefficients. The reference gm is then

    gm = f0·(1 + a1·ΔT + a2·ΔT²)·(R_B/R_B16)^p / R_B

for each range, with ΔT from 27 C and R_B16 the array at code 16 at the same temperature. gm, R_B
and R_B16 are operating-point values of the instance (`@n1[gm]` in ngspice), and each of the four
sinks carries gm times a fitted voltage whose power of R_B/R_B16 drifts with temperature. The
port en scales gm, the sinks and the loop current by a smooth step at vdd/2 (a tanh, as the model
treats rng and the trim pins), because the model is continuous-time only. It has no hysteresis,
so it switches between the Schmitt trigger's two thresholds, and it has no wake or re-wake
transient.

The model also draws the IP's vdd current, outputs excluded. While running, each range draws k
times the loop current plus a part that is quadratic in temperature. In power-down it draws a
floor plus a leakage activated with temperature, i_off = i_floor + i_act·exp(E·(1/300.15 K − 1/T)).
The floor is ngspice's gmin across the off junctions, which the transistors show below about
0 C.

The model bench (`signoff sim signoff/atigm.toml model --corner tt`, command bench
benches/model.py) fits the model at the corner it runs at. It forces the loop's current into rb
with the core unpowered at codes 0, 16 and 31 in both ranges at -40, 27 and 85 C, and fits the
unit's heads and body (from the two strings' unit lengths), the switches and their temperature
coefficients. It then runs the whole IP at the same codes and temperatures and fits f0, a1, a2 and
p of each range. It compiles the model with openvaf, runs it in ngspice and compares it with M1's
gm at every code at 27 C and at codes 0, 4, 10, 22, 28 and 31 from -40 to 85 C in both ranges. Each
of the 136 comparisons is printed as gm_model_error_pct, and `make typical` and `make test` print
them as a table. It fits the supply current from settled transients of the whole IP, running at
codes 0, 16 and 31 and in power-down from the en = 0 operating point, at -40, 27 and 85 C, and
compares the model with the transistors at codes 8 and 24 at 27 C and at -15 and 60 C
(idd_model_error_pct and idd_off_model_error_pct, which no row judges). The bench took about 103 s
on the extracted macro in the CI run (from the times of its run folder's files).

At tt on the extracted core the model is within -0.64 to +0.62 % of the transistors, worst at codes
0 and 31 at the ends of the temperature range (`signoff sim signoff/atigm.toml model --corner tt`,
run by `make datasheet` at commit c20c440). The fitted p is 0.122 in the 100 µS range and 0.139 in
the 200 µS range, and the fitted f0 (gm·R_B at code 16 and 27 C) is 0.925 and 0.830. The sinks'
current is within ±1.1 %. The running supply current is within -1.03 to +0.79 % and the
power-down current within -0.93 to +0.48 % (same run). The model's parameter defaults in
model/atigm.va are that fit, copied from the run's model_params.txt; with the bias branches at
I_ref/4 the supply current's k fell from 4.08 and 4.02 to 3.02 and 2.99 times the loop current.
That run came before the leaves were drawn; the model bench of the CI run fits the drawn cells
again at tt, and its model_gm figure is the results table's.

## Uses and characteristics

Atigm can bias a stage in two ways. After the 27 C trim gm is absolute, which an inductively
degenerated LNA's input match needs, but a stage whose gain is gm·R_L with a res_high_po load then
carries R_L's process spread. Left at code 16, gm follows 1/R_B, and the same stage's gain follows
R_L/R_B, the ratio of two resistors of the same poly. The gain bench (benches/gain.py) builds such
a stage from iout0 through a PMOS mirror and a copy of M1, loaded by res_high_po of 1/gm, and the
datasheet's Uses section gives both uses. The figures below are characteristics, not rows of the
specification, so CI does not run their benches. The supply rejection row comes from run P of the
datasheet, `scripts/datasheet.py run --bench psrr` at commit 1ba401a on the extracted macro with
every cell drawn. The other rows come from `make datasheet` at commit c20c440 (extracted core,
nominal sample unless stated, each corner at its own supply), on the circuit before the bias
generator, C1 and the sinks were drawn, and were not run again on the drawn cells, whose sinks
deliver about 1 % less current (design notes, "Sink units drawn as 7 um fingers").

| Characteristic | 100 µS range | 200 µS range | Run |
|---|---|---|---|
| Stage gain after the trim, ss and ff against tt at 27 C | +12.9 %, -13.2 % | +12.1 %, -14.2 % | `signoff sim signoff/atigm.toml gain --corner CORNER` (tt, ss, ff) |
| Stage gain at code 16, ss and ff against tt at 27 C | +0.70 %, -2.13 % | +1.93 %, -3.07 % | same |
| Stage gain over -40 to 85 C, worst corner, either use | 1.71 % (ff, code 16) | 3.29 % (ff, code 16) | same |
| iout0 noise at 1 kHz, 100 kHz, 1 MHz (tt, trimmed) | 38.2, 8.32, 5.44 pA/√Hz | 99.5, 18.5, 11.3 pA/√Hz | `signoff sim signoff/atigm.toml noise --corner tt` |
| iout0 noise from 1 kHz to 10 MHz, relative to iout0 | 0.183 % | 0.124 % | same |
| iout0 change per volt on vdd at 10 kHz, 1 MHz, 100 MHz (worst of tt, ss, ff) | 1.56, 34.1, 40.6 %/V | 0.85, 18.9, 33.1 %/V | `signoff sim signoff/atigm.toml psrr --corner CORNER` (tt, ss, ff) |
| Sigma of one output against the four outputs' mean (tt, 30 samples) | 0.93 % | 0.71 % | `signoff sim signoff/atigm.toml match --corner tt --samples 30`, pooled by `python3 -m measure.matching` |

The kit's res_high_po makes exactly 4kT/R of thermal noise in ngspice and has no flicker term
(benches/block/res_noise.sp at tt, ss and ff through scripts/block.py), so the noise figures leave
out any 1/f noise of the poly. Supply rejection is poor above 10 kHz, where the loop no longer
holds pg to vdd and ripple couples onto the sinks' gates (design notes, "Supply rejection above
10 kHz"). The bias generator's four branches run at a quarter of the unit current, which brought
the quiescent current in the 200 µS range from 91.9 µA to 68.2 µA at tt and raised the output
noise by 10 to 24 % (design notes, "The quarter-current bias raised the output noise").

## Results

The self-trim's rows stand in the section "Self-trim (first cut)". The extracted column is the
worst figure over the corners that each row names, from `signoff run signoff/atigm.toml` in the CI
run on a clean clone at commit b1fc17c, and the CI run at commit 1e87fce gave the same figures to
the digits shown: the macro atigm extracted, and atigm_open
extracted for loop_gain, comp_criterion, trim_span and the model's R_B fit. trim_span also comes from
`signoff run signoff/atigm_core.toml` on the core alone. The schematic column comes from one
`signoff sim signoff/atigm.toml trim drift supply sink startup loopgain iq rspan off wake sleep leak
rewake model --schematic -j 8` at commit 8a37604, whose schematics this version keeps (atigm_open's
schematic is new here, and is atigm's with the loop open where the loop-gain bench opened it). The corners are tt (27 C,
1.8 V), ss (-40 C, 1.62 V, high R and C), ff (85 C, 1.98 V, low R and C) and the project's own
ff_rhigh_cold (ff, -40 C, 1.98 V, high R and C), where the loop current is lowest and the
start-up's injectors strongest (design review, finding Q5). A row with a corner list of its own in
the specification's limits (the gm_trimmed rows, gm_center, iout_swing, gm_supply, iq_high and
model_gm) is judged only there; every other row is judged at all four. The gm_trimmed rows are
trimmed at 27 C and 1.8 V by the tester's procedure and read at 27 C and each supply, with 30
mismatch samples.

| Row | Limit | Schematic: worst, where | Extracted macro: worst, where | Status |
|---|---|---|---|---|
| gm_trimmed_low (100 µS, 3σ) | ±4 % | -2.35 %, tt, 1.62 V | -2.52 %, tt, 1.62 V | met |
| gm_trimmed_high (200 µS, 3σ) | ±4 % | -2.12 %, ss, 1.62 V | 1.78 %, tt, 1.98 V | met |
| gm_center (code 16, before trim) | ±3 % | -1.34 %, tt | -1.37 %, tt | met |
| trim_reach (27 C trim code) | 2 to 29 | 7 to 23, ff and ss | 7 to 23, ff and ss | met |
| gm_drift_low (-40 to 85 C) | ±10 % (stretch ±5 %) | 3.38 %, ff_rhigh_cold | 3.35 %, ff_rhigh_cold | met, stretch met |
| gm_drift_high (-40 to 85 C) | ±10 % (stretch ±5 %) | 4.87 %, ff_rhigh_cold | 4.85 %, ff_rhigh_cold | met, stretch met |
| iout_swing (0.4 to 1.4 V) | < 2 % | 0.38 %, ss | 0.38 %, ss | met |
| startup (after a 10 µs ramp) | ≤ 20 µs | 2.54 µs, ss | 1.60 µs, ss | met |
| loop_gain (3 pF across R_B) | < 0.9 | 0.694, ff | 0.694, ff | met |
| comp_criterion (wp2/wz1) | ≤ 1 | 0.247, ff | 0.231, ff | met |
| gm_supply (1.62 to 1.98 V) | < 1 % | 0.36 %, tt | 0.36 %, tt | met |
| iq_high (200 µS, outputs excluded) | ≤ 150 µA | 67.9 µA, tt | 68.2 µA, tt | met, goal of 70 µA met |
| trim_span (switches counted) | ≥ 20 % | 27.2 %, ff | 27.2 %, ff (also on the core alone) | met |
| model_gm (tt, -40 to 85 C, codes, both ranges) | ±2 % | -0.63 %, tt | -0.64 %, tt | met |
| iq_off (en = 0, project) | ≤ 200 nA | 27.0 nA, ff | 26.9 nA, ff | met |
| iout_off (en = 0, each output, project) | ≤ 10 nA | 0.056 nA, ff | 0.060 nA, ff | met |
| wake_us (en 0 to 1, codes 16 and 31, project) | ≤ 5 µs | 3.45 µs, ss | 3.06 µs, ss | met |
| wake_overshoot (project) | ≤ 10 % | 0.023 %, ff_rhigh_cold | 0.016 %, ff | met |
| sleep_us (en 1 to 0, codes 16 and 31, project) | ≤ 1 µs | 0.093 µs, ss | 0.132 µs, ss | met |
| startup_leak (codes 0 and 31, project) | ≤ 0.1 % | 4.3e-5 %, ff | 4.3e-5 %, ff | met |
| rewake_us (en pulses, runt and slow edges, codes 0 and 31, project) | ≤ 5 µs | 4.47 µs, ss | 4.25 µs, ss | met |
| rewake_overshoot (project) | ≤ 10 % | 6.67 %, ff_rhigh_cold | 0.50 %, ff_rhigh_cold | met |

At code 16 each output delivers 6.89 µA in the 100 µS range and 22.3 µA in the 200 µS range at
tt on the extracted macro (operating point of the startup bench in the same CI run). Every drawn
cell passes DRC (KLayout deck and Magic), LVS and capacitance-only extraction in its own `signoff
run signoff/CELL.toml`, with its own row: trim_span on the core, the bias generator's supply
current at 0.95 to 1.00 times I_ref against a budget of 2, C1 at 10.2 to 12.7 pF against at least
6.5 pF, and the sink's output change at 0.15 to 0.45 % against 2 %. Each cell's planted layout
fault fails its LVS: a missing strap on one R_B segment, a missing link in the bias generator's vcn
stack, one C1 plate's top plate left unlinked, and the sink's two middle nodes left apart. The
macro passes the same in `signoff run signoff/atigm_macro.toml`, with its LEF, trim_span at 27.2 to
28.9 % on atigm_open alone, and its planted fault, a met2 bar joining two sinks' outputs, failing
its LVS. The drawn core labels every net a bench probes, en, enb, enbuf, kick and kick_vcp
included, and the macro's top cell labels them again.

The planted faults of `signoff run signoff/atigm.toml` in the same run: with C1 at a tenth,
comp_criterion reads 0.83 to 1.12 over the corners, codes and ranges, with 9 of its 16 values
above 1; the loop-gain peak reaches only 0.73 (ff), so the same patch against loop_gain stays a
listed miss. The patch draws C1's plates at a tenth in the layout script and the schematic alike,
so that the extracted C1 is a tenth. With the pg injector's drain on nb, in the schematic and the layout
alike, the output never settles and startup reads the whole 50 µs at every corner. With string A's
segment-4 switch gated by trim3 instead of trim2 (the patch changes scripts/rtrim.py and the
schematic it types out, and the layout script takes the switch's gate net from the same script, so
LVS still matches), codes 0, 16 and 31, where the model is fitted, are unchanged and model_gm reads
-7.94 to +7.17 % with 66 of its 136 values outside ±2 %, so the fault is caught.

The power-down faults each change the schematic and the layout alike. With the start-up's pull-up
pair gated by vss instead of enb, it stays on in power-down and iq_off reads 271 nA at tt, 156 nA
at ss, 447 nA at ff and 477 nA at ff_rhigh_cold, which fails at all but ss. With nb's pull-down
gated by enbuf instead of enb, the loop never runs and wake_us reads the whole 50 µs after the edge
at every corner. With the start-up's hold device on sense gated by en, kick stays high in the
running loop and startup_leak reads 10.9 to 76.8 %.

The en-edge faults were worked out on scratch copies with the rewake bench before they were
listed. With the cascode of the start-up's cascoded sense copy on vss instead of vcp (schematic and
layout), the copy reads running whenever pg does, and rewake_us reads the whole window, 5.98 to 5.99
µs, at tt, ss and ff_rhigh_cold. With the bias generator's enable on the pin en instead of enbuf,
vcp's pull-up has its gate on the raw pin. rewake_us still holds (at most 4.28 µs, ss), because the
trigger switches where a PMOS on the pin is nearly off and the cascoded sense restarts the loop that
vcp cuts, but the runt on en reaches the pull-up without switching the trigger, and iout0 overshoots
by 124 % at tt, 217 % at ff and 187 % at ff_rhigh_cold. The patch draws that in the macro's wiring
and in the schematic alike. That fault is therefore listed against
rewake_overshoot, not rewake_us. pg's pull-up on the pin instead met both rows on a scratch copy (at
most 2.49 µs and 4.1 % at tt and ff_rhigh_cold, with the bias branches at I_ref/2) and is not
listed. The figures of both listed faults are those of the CI run's fault runs.

Every loop and bias device keeps 50 mV or more of vds - vdsat at the codes the trim reaches at tt,
ss and ff, with the bias branches at I_ref/4 (table in doc/design_notes.rst, "Saturation margins
at the three corners", schematic).

The short benches also ran outside CI at the crossings that the four corners leave out (`make
crossings`, without mismatch samples, at commit 32c9af0, where only the core was drawn and the other
leaves were schematics with estimated wire loads; they were not run again on the drawn leaves,
doc/crossings.rst). trim_reach, iout_swing, loop_gain, comp_criterion, startup and every
power-down and en-edge row held at every crossing: iq_off at most 26.9 nA (ff_rhigh_1v98), wake at
most 3.43 µs (ff_rhigh_1v62) with at most 0.079 % of overshoot, sleep at most 0.130 µs
(ss_hot_1v62), rewake at most 3.65 µs (ff_rhigh_1v62) with at most 1.70 % of overshoot, and the
start-up's leak at most 6.1e-5 % (ff_rhigh_1v98). gm_center, which the specification holds at tt
alone, printed as missed where the crossing moves gm at code 16 by 11 to 13 %, and the trim
reaches those crossings with codes 7 to 23. Start-up, the trim and the sinks hold down to 1.30 V at
ss, -40 C and at tt, where the sweep stops, with the loop started within 4.83 µs of the end of the
ramp there (`make supply-sweep` at commit 32c9af0, on the same version as the crossings,
doc/crossings.rst).

## Open items

`signoff/pending`, which CI prints, lists what is not met or not built:

- the c1_tenth fault against loop_gain, a listed miss: with C1 at a tenth the loop-gain peak rises
  only to 0.73. The same patch fails comp_criterion, and that entry is caught.
- startup_cal, the startup row with cal = 1: 58.8 µs at tt against 20 µs, since the outputs settle
  only after the search of both ranges (about 55 µs of decisions). It runs at tt only, to keep CI
  within its 30 minutes (the row's reason in signoff/atigm.toml).
- the goal of ±2 % on gm_selftrim_run, missed at tt (-40 and 85 C) and at ff_rhigh_cold while the
  row's ±4 % is met: the vcp branch's NMOS still has its gate on nb.

Not built yet in the self-trim, and so not run: the layout of atigm_search and its planted layout
fault (a missing link on a sampling capacitor); the sequencer hardened by the kit's OpenROAD flow,
its header and its flow rows; iq_off with the sequencer's cells; the 30-sample rows gm_selftrim_low
and gm_selftrim_high; and the vcp branch's gate on a node that freezes with pg. The sequencer
testbench keeps four listed misses, where the threshold half a step under the target makes the
lowest passing code the nearest one's neighbour (design notes, "The sequencer").

## Set-up and commands

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice, Magic and Netgen, and the SKY130 PDK (sky130A) under `$PDK_ROOT`. Magic generates the
  kit's devices for the layout script and extracts the core; Netgen compares it with the schematic.
- KLayout, for the kit's DRC deck (`.ci/run` installs it from Debian if it is missing).
- Python 3 with venv. The Python packages (numpy, pytest, matplotlib, gdstk) go into `.venv` from
  `requirements.txt`.
- Icarus Verilog (iverilog), and ngspice's d_cosim shim for it (ivlng.so beside ngspice's code
  models), for the sequencer's benches and the self-trim benches. `.ci/run` installs iverilog from
  Debian if it is missing and stops if the shim is missing.

```
make typical       # main job: every bench once at the typical corner, with trim codes and gm of both ranges
make test          # the layouts, pytest on the measurement code and the macro, then signoff run on each drawn cell, the macro and the whole IP
make layout        # every drawn cell's GDS and the macros' GDS and LEF into build/layout/
make layout-png    # the plan views in doc/
make crossings     # short benches at the crossings, outside CI
make supply-sweep  # lowest supply at which start-up, trim and the sinks hold, outside CI
make datasheet     # the datasheet's runs (the characteristic benches among them, 30 samples for match) and its plots in doc/, outside CI
```

`.ci/run` installs what is missing and calls `make test`. With the self-trim, the whole CI run took
1599 s (26.7 min) on 8 cores on a clean clone with an empty HOME, at commit 1e87fce, alone on the
machine (146 minutes of CPU). It ended with SIGNOFF PASS for each drawn cell and for atigm_macro,
and SIGNOFF OPEN for atigm with exactly the items of `signoff/pending`, and its self-trim figures
are those of the section "Self-trim (first cut)". The spec check of signoff/atigm.toml took 870 s
and the fault runs 595 s. Summed over the run folders from their files' times, the trim bench took
2,439 s of bench time (270 mismatch runs of about 9 s), the selftrim bench 1,339 s (372 s at tt,
where its five cases run side by side, and 297 to 355 s at each other corner), rewake 449 s, wake
304 s, startup_cal 298 s (tt only, two runs side by side) and decide 192 s. The first CI run of the
self-trim, with its clocked runs at trtol 1 and the self-trim's benches last in the list, took
2,060 s (34.3 min), over the 30 minutes; the standard xtrtol of 7 and the benches' order brought it
back (design notes, "The sequencer ran ahead of ngspice under d_cosim").
The CI run at commit a931777, which changed documents only, passed with the same verdicts and
figures on a clean clone with an empty HOME but took 3739 s (62 min), over the 30 minutes. That
machine was about half as fast on one thread: the model bench at tt, which took about 103 s in the
CI run that the section "Model" gives, took 206 s there when run alone (`signoff sim
signoff/atigm.toml model --corner tt`).

Before the self-trim, the whole CI run took 1527 s (25.5 min)
on 8 cores on a clean clone with an empty HOME, at commit b1fc17c, alone on the machine. It ends
with SIGNOFF PASS for each drawn cell and for atigm_macro, and SIGNOFF OPEN for atigm with exactly
the items of `signoff/pending`, and its figures are those of the results table. It ran again at
commit f447e49, after a clean-up of the layout scripts and the trim-span decks that left the
geometry unchanged, in 1579 s with the same verdicts and figures. The four cells' own
runs took 83 s together and the macro's 63 s. The spec check of signoff/atigm.toml took 822 s,
and the trim bench most of that: 274 ngspice runs of the extracted macro (a nominal run and 90
mismatch runs at tt, ss and ff, and a nominal run at ff_rhigh_cold), 1501 to 1577 s of bench time
at each of the three corners (summed over the run folders from their files' times). The rewake
bench took 90 to 100 s at each corner, the sink bench 113 s (ss), the model bench 115 s (tt) and
the wake bench about 80 s at each corner. The nine fault runs took 571 s together. Each reruns its row at
every corner, and the two en-edge faults rerun the rewake bench at four corners each.

The fourth corner, ff_rhigh_cold, added 265 s of bench time to the spec check (of about 4,200 s,
since its rows run without mismatch samples) and 750 s to the fault runs (of about 2,550 s). That
is about 15 % of all bench time, so roughly 2.5 min of the run on 8 cores. This is an estimate from
the run folders' file times, not from a run without the corner. signoff labels every row "met on
the schematic" while any leaf is a schematic; its netlists folder shows that atigm_core was the
extracted one.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the circuit, one block a file; the self-trim's blocks and atigm_cal in spice/selftrim/ |
| rtl/ | the sequencer in SystemVerilog, and its wrapper with d_cosim's vector ports |
| layout/ | one layout script a drawn cell, their shared drawing helpers (kit.py), the Magic device generator call and the plan-view plot |
| scripts/ | gm/ID tables (gmid.py), loop and C1 sizing (size_loop.py), bias sizing (size_bias.py), trim array (rtrim.py), block runs with or without mismatch seeds (block.py), crossings and supply sweep (crossings.py), tester check (trim_check.py) |
| sizing/ | gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt, made by scripts/gmid.py |
| benches/ | ngspice decks, the command benches trim, drift, supply, loopgain, model, wake, sleep, rewake and leak, the self-trim's seq, decide, selftrim and startup_cal, the characteristic benches gain, noise, psrr, match and states (no row uses them), the sequencer's Icarus testbenches in benches/seq/, and block decks in benches/block/ (the enable buffer's thresholds, the poly resistor's noise, the ripple on the bias nodes, one self-trim decision and the oscillator among them) |
| measure/ | the measurements that turn simulation output into figures, and the tester model |
| tests/ | pytest tests of the measurements, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | signoff's configurations, the locked limits and the pending list |
| crossings/ | the crossings as corners, for `make crossings` |
| model/ | the Verilog-A model of gm and the supply current |
| doc/ | datasheet and its plots, design review, design notes, crossings |

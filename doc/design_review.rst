Design review
=============

The plan of Atigm was reviewed before any circuit was built, by reading and hand arithmetic with
the kit's model figures, and a second reading of the plan and the specification followed. The table
keeps each finding that held, in our own words, with what was done about it and the run or test
that covers it. Findings N1 and N2 were met later, when the first circuit was simulated. T1 and T2
come from a second reading of the plan, and D1 to D4 from a review of the first circuit, both in
"Design review of the Atigm plan" (sections "Second review of the plan: cases on trimming" and
"Review of the first circuit"). P1 to P7 come from its section "Review of the drawn core and of
the steps beyond the specification", Q1 to Q5 from its section "Review of the power-down
step", and S1 to S6 from its section "Review of the drawn macro and of the self-trim plan". "Pending"
means the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The same M1 and M2 sit at different inversion levels in the two ranges, so gm·R_B differs
       by 5 to 7 % and identical strings cannot centre both ranges at code 16 within 3 %.
     - serious
     - String B is string A scaled by one factor α (0.82), and A's code-16 value (9.3 kΩ) is set
       from the typical runs of the trim bench. Both are constants of ``scripts/rtrim.py``.
     - ``gm_center`` at tt, both ranges. ``trim_reach`` at every corner.
   * - R2
     - Sink loads on the IP's own supply add 4·I_ref to the quiescent current.
     - serious
     - The loads sit on their own source ``vload``. The iq deck reads only ``vdd``.
     - ``iq_high``.
   * - R3
     - A settle time referred to the waveform's own final value passes a core stuck at zero
       current.
     - serious
     - The reference is the operating point of the same deck. A run that ends more than 0.5 % from
       it prints the whole time after the ramp, and iq prints nothing.
     - Settle and iq tests on a stuck waveform. The ``startup_injector_drain`` fault, caught by
       ``startup``.
   * - R4
     - A model with gm·R_B fitted at code 16 alone misses 2 % at codes 0 and 31.
     - serious
     - The model term (R_B/R_B16)^p, fitted with a level quadratic in temperature from the loop
       at codes 0, 16 and 31 and -40, 27 and 85 C. On the extracted core at tt, p is 0.121 in the
       100 µS range and 0.138 in the 200 µS range, against the review's 0.09.
     - ``model_gm`` at tt on the extracted core, at every code at 27 C and at codes 0, 4, 10, 22,
       28 and 31 from -40 to 85 C in both ranges: -0.63 to +0.61 % (``signoff sim
       signoff/atigm.toml model --corner tt``). The ``trim_gate_neighbour`` fault moves it to -7.95
       to +7.18 %.
   * - R5
     - Codes 2 to 29 with a 1.6 % LSB do not reach the untrimmed spread.
     - serious
     - LSB of 1.8 % of the code-16 value, and unit devices of 60 µm² (W = 15 µm, L = 4 µm).
     - ``trim_reach``, ``gm_trimmed_low`` and ``gm_trimmed_high`` with 30 samples.
   * - R6
     - C1 moved to nb still compensates, so that fault would not be caught.
     - serious
     - The planned fault is C1 at a tenth of its area instead. See N2 for why that one is not
       caught either.
     - The ``c1_tenth`` fault (pending).
   * - R7
     - Switch on-resistance taken at its best case gives uneven steps at the carries.
     - minor
     - Every segment is its weight plus one switch on-resistance (ten units in parallel), and the
       switches are sized at ss, 85 C and 1.62 V (1317 Ω·µm from the ngspice run in
       ``scripts/rtrim.py``, W = 78.5 µm in string A).
     - ``rspan`` prints the step of every bit. ``gm_trimmed`` rows.
   * - R8
     - The supply figure taken against 1.8 V halves a symmetric change.
     - minor
     - ``gm_change_pct`` is \|gm(1.98 V) − gm(1.62 V)\| / gm(1.8 V).
     - ``gm_supply``, and a test with unequal values in both orders.
   * - R9
     - An operating point that fell back to a transient one is read as if it had converged.
     - minor
     - The gm reader fails on the fallback message and on an injector that is not off.
     - A test of the reader on a log with the fallback message.
   * - R10
     - Headroom budgeted at code 0, the lightest current.
     - minor
     - The sink deck runs at codes 16 and 31, and the headroom is budgeted at the trimmed code.
     - ``iout_swing`` at codes 16 and 31.
   * - R11
     - The start-up sense device has gate nb and source vss like M1.
     - minor
     - M1 is found by its own drain net ``xloop.d1``.
     - A test of the reader on a netlist that holds both devices.
   * - R12
     - The quiescent-current sum was wrong.
     - minor
     - Budget of about 105 µA.
     - ``iq_high``.
   * - R13
     - The drift budget overstated the resistor's part.
     - minor
     - Budget of ±4 %.
     - ``gm_drift_low`` and ``gm_drift_high``, and their stretch rows.
   * - T1
     - The trim bench picks its code from @m[gm] of M1, which no user can measure. Trimming the
       output current leaves the square root of a current-factor shift (about 5 % for 10 %), and
       trimming R_B leaves the device mismatch.
     - serious
     - A replica MR of M1 (one unit in M1's common-centroid row, its own cascode on vcn, gate on
       tg, drain on td) and a switch from nb to tg on tst. The trim bench models the tester's
       instruments in the deck and chooses each range's code from their readings alone, by the
       procedure in the design notes ("Datasheet trim procedure"). @m[gm] of M1 only judges the
       result.
     - ``gm_trimmed_low`` and ``gm_trimmed_high`` with 30 samples at every corner, on the extracted
       core in ``signoff run signoff/atigm.toml``. Tests of the tester model in
       ``tests/test_bench_trim.py``.
   * - T2
     - The trim pins are shared, but each range needs its own code. A code found in one range
       leaves about 3 % in the other.
     - serious
     - The port table in the README says that each range has its own code, found in that range,
       and that the pins must change with rng. The trim procedure in the design notes trims each
       range separately with rng set to it, and the datasheet's trim procedure says the same,
       with both codes stored and set together with rng.
     - The trim bench, which searches each range on its own, and the datasheet ("Trim procedure").
   * - N1
     - Tian's probe between pd and pg, with MP2's gate on pg, opened MP2's own diode connection
       as well, so the return ratio read 200 to 980 instead of the loop's 0.45 to 0.65 (loopgain
       bench at tt).
     - serious
     - MP2's gate is tied to its drain inside the loop, so pd is the diode node and the probe
       breaks only the gates of MP1, the bias copies, the start-up injector and C1.
     - ``loop_gain``.
   * - N2
     - With unit devices of 60 µm², the gate capacitance on nb (about 2.5 pF) puts the pole
       gm1/C2 near the zero 1/(R_B·Cp). With C1 at a tenth the peak rises only from 0.70 to 0.80
       at ff on the schematic, and to 0.73 on the extracted macro (the fault run of ``signoff
       run`` at commit b1fc17c), so the C1 fault cannot fail ``loop_gain``.
     - minor
     - None against loop_gain. C1 stays at 10.8 pF, and the design is not weakened to make the
       fault visible. The specification's criterion is now a row (D1), and it catches the fault.
     - The ``c1_tenth`` fault, a listed miss in ``signoff/pending``. The ``c1_tenth_criterion``
       fault, caught by ``comp_criterion``.
   * - D1
     - The specification's compensation criterion, wp2 at most wz1 with 3 pF across R_B, had no
       row, and the loop-gain peak alone does not catch C1 at a tenth.
     - serious
     - The loopgain bench prints wp2_over_wz1 = gm of MP2 × R_B × 3 pF / C_node for both ranges
       at codes 0 and 31. gm and R_B (switches counted) come from the operating point and C_node
       from the Tian probe's two AC runs. It finds MP2 and M2 by their nets, so it reads the
       extracted core. A second fault entry with the same C1 patch names comp_criterion.
     - ``comp_criterion`` at every corner (0.16 to 0.23 on the extracted macro, four times inside
       the limit) and the ``c1_tenth_criterion`` fault, both in ``signoff run signoff/atigm.toml``
       in the CI run at commit b1fc17c. The fault draws C1 at a tenth in its layout script and
       schematic alike. The criterion then reads 0.83 to 1.12 and fails at 9 of 16 points, at every
       corner (12 of 16 at commit edec9d3, C1 schematic). With the bias branches
       at I_ref/2 it failed at 3 of 16, because their wider copies on pg added gate capacitance to
       the mirror node. Tests in ``tests/test_criterion.py``.
   * - D2
     - A replica at a fixed drain voltage reads gm about 3 % off M1, because M1 runs close to its
       saturation edge.
     - serious
     - MR has its own cascode on vcn, so its drain follows M1's, and it sits in M1's matched row.
       Nothing is forced into nb: the switch only lets a voltmeter read it. The replica's
       remaining systematic error (-1.7 % and -0.9 %, from its cascode's finite gm) is taken out
       by the tester's targets, 98.3 µS and 198.2 µS.
     - The trim bench prints replica_error_low_pct and replica_error_high_pct. At tt their sigmas
       are about 0.51 % and 0.24 % over 200 samples, on the schematic and the extracted core alike
       (design notes, "The replica's mismatch is a 30-sample figure, not a finger effect"), and
       ``gm_trimmed_low`` and ``gm_trimmed_high`` hold with them at every corner.
   * - D3
     - At ss, -40 C the loop starts only when the ramping supply reaches about 1.49 V.
     - minor
     - None needed for the rows. ``make supply-sweep`` records the lowest supply at which start-up,
       trim reach and the sink still hold, at ss, -40 C and at tt, and the datasheet states it
       (1.30 V or below).
     - ``make supply-sweep``, recorded with its failures in doc/crossings.rst.
   * - D4
     - R_B at code 16 is about 9.3 kΩ and 4.2 kΩ, not 10 kΩ and 5 kΩ, because M2's body effect
       makes gm·R_B about 0.92 and 0.84.
     - minor
     - None in the circuit. The datasheet gives R_B at code 16 in each range (9.31 kΩ and
       4.20 kΩ at tt) with gm·R_B, and why.
     - ``rspan``, which prints rb16_low_ohm and rb16_high_ohm.
   * - P1
     - The start-up did not release at the lowest loop current. At ff, -40 C, 1.98 V with
       high-resistance poly, in the 100 µS range at code 0, kick settled at 0.63 V and both
       injectors stayed partly on inside the running loop.
     - serious
     - The start-up was redesigned with the power-down gating. Half of MP1 on pg senses the loop
       current against a 0.16 to 0.48 µA mirrored pull-down, and kick is NOR(sense, enb), a logic
       level. Design notes, "Start-up left on at the lowest loop current".
     - ``startup_leak`` at every corner, both ranges, codes 0 and 31 (at most 4.3e-5 %, ff, in
       the CI run at 27f043b), and at every crossing, with loopgain at ff, -40 C with
       high-resistance poly (doc/crossings.rst). The ``startup_hold_phase`` fault (the hold device
       on the wrong phase of en) reads 15.6 to 91.7 % at tt, ss and ff in that run's fault runs.
   * - P2
     - After the absolute trim a stage whose gain is gm·R_L with a res_high_po load carries R_L's
       process spread, while at code 16 its gain follows R_L/R_B.
     - serious
     - The gain bench (benches/gain.py) builds the stage as a user would: iout0 mirrored by a PMOS
       pair into a copy of M1, a second copy of M1 on the same gate loaded by res_high_po of 1/gm.
       It trims at 27 C with the tester's procedure and sweeps -40 to 85 C at the trimmed code and
       at code 16, both ranges. After the trim the gain follows R_L, +12.9 % at ss and -14.2 % at ff
       against tt. At code 16 it moves by +0.70 and -2.13 % (100 µS) and +1.93 and -3.07 % (200
       µS), a little more than the ±2 % the finding read, because gm·R_B itself rises with R_B.
       Over temperature it moves at most 3.29 % (ff, 200 µS, code 16). The datasheet's Uses
       section gives both uses with these figures and advises a cascoded copy where the absolute gm
       matters, because the user's simple mirror adds 4.5 to 11.5 % of gm (design notes, "Code 16
       leaves a few percent of process in a resistively loaded stage").
     - Run G of the datasheet (``signoff sim signoff/atigm.toml gain --corner CORNER`` for tt, ss
       and ff, by ``make datasheet`` at commit c20c440). A characteristic, not a row, so CI does
       not run it; tests/test_gain.py tests its arithmetic.
   * - P3
     - A 1 µA power-down limit would not catch the start-up's pull-up left on.
     - serious
     - iq_off is at most 200 nA at every corner. The ``startup_pullup_on`` fault puts the pull-up
       pair's gates on vss in the schematic and the layout. It was worked out on a scratch copy with
       the off bench on the extracted core before it was listed: 271 nA at tt, 156 nA at ss and
       451 nA at ff, so the row fails at tt and ff.
     - ``iq_off`` (at most 31.5 nA, ff, in the CI run at 27f043b) and the ``startup_pullup_on``
       fault, which read 156 to 451 nA and failed at tt and ff in the same run's fault runs of ``signoff run
       signoff/atigm.toml``.
   * - P4
     - Wake and sleep figures could pass on a dead IP.
     - serious
     - The wake and sleep benches give the whole time after the edge, which fails the row, unless
       the en = 1 point (for sleep, the transient just before the edge) is a running current with
       the injectors off. The running floor is now computed within each run (see Q2). The
       ``nb_pulldown_phase`` fault (nb's pull-down on the wrong phase of the enable) left 0.23 to
       0.69 µA on iout0 against the stored floors of 3.2 to 3.3 µA that the first version used,
       and wake_us read the whole 50 µs after the edge at tt, ss and ff (scratch run on the
       extracted core).
     - ``wake_us`` and the ``nb_pulldown_phase`` fault. Tests of the wake and sleep measurements on
       dead waveforms in ``tests/test_wake.py`` and ``tests/test_sleep.py``.
   * - P5
     - The loop-gain rows can't reach a strapped macro.
     - serious
     - layout/atigm.py writes atigm_open beside atigm: the same cells and wires without the
       pd-pg strap, with pd, pg and rb on pins, LVS-checked against spice/atigm_open.spice in
       signoff/atigm_macro.toml. The loop-gain bench puts its probe between pd and pg and 3 pF on
       rb of atigm_open's extraction, and the rspan bench and the model's R_B fit force their
       current into rb there, with the macro unpowered.
     - ``loop_gain`` and ``comp_criterion`` at every corner on atigm_open's extraction, and the
       ``c1_tenth_criterion`` fault, in the CI run at commit b1fc17c.
   * - P6
     - A layout-fault run of the macro would lose the nets that the gm reader finds by name.
     - serious
     - The macro's top cell labels, on metal of its own, every net that a bench or the reader
       finds by name: nb, pg, enb, enbuf, vcn, vcp, nbo, vcs, and M1's drain and both kicks under
       the names that extraction gives them (xcore_xloop_d1, xcore_xstartup_kick,
       xcore_xstartup_kick_vcp). The reader takes nb and vss at the macro's level, where the flat
       extraction has no core instance.
     - ``tests/test_macro.py``: the reader finds both fingers of M1 and both injectors in the
       macro's extraction by ``signoff extract``, the top cell labels every such net, and a copy
       without one of those labels is found short of it. The ``trim_gate_neighbour`` fault on the
       macro, caught by ``model_gm`` in the CI run at commit b1fc17c. The extraction test alone
       would not catch a missing label: where LVS matches, signoff names the extracted nets after
       the schematic, so the reader found M1 even with the top label of its drain left out.
   * - P7
     - The core's layout script routes by a general channel router.
     - serious
     - The core is redrawn by layout/atigm_core.py with every row's tracks and the trunks' order
       listed in the script, and the trim array packed in rows of one generator call each, inside
       one implant and one tap ring. The bias generator, C1 and the sink are drawn in the same
       style, each by a short script of its own, sharing only layout/kit.py (rectangles, vias,
       labels and the call of the kit's generators). Design notes, "The core redrawn on listed
       tracks".
     - The core's area goal of 25,000 µm² in signoff/atigm_core.toml, met at 24,850 µm² in the
       CI run at commit 8a37604. The scripts are for the next review to read; the three leaves'
       scripts were read here only for their structure when they were merged. The whole IP's goal
       of 40,000 µm² in signoff/atigm_macro.toml, met at 39,311 µm² in the CI run at commit
       b1fc17c.
   * - Q1
     - An en low pulse of 50 ns to 300 ns, or en rising over 100 µs, leaves the IP dead: the
       start-up senses pg, which C1 holds near its running value while the cascodes cut the loop,
       and the pull-ups on the raw pin are still on when the inverter switches.
     - serious
     - A second sense, half of MP1 under its own cascode on vcp, fires the vcp injector whenever
       the loop's cascoded path carries no current. en reaches only a Schmitt trigger, whose outputs
       enbuf and enb drive every power-down switch and the start-up. Design notes, "An en glitch or
       a slow en edge left the IP dead", with what the first circuit read.
     - ``rewake_us`` and ``rewake_overshoot`` at tt, ss, ff and ff_rhigh_cold, both ranges, codes 0
       and 31: at most 4.25 µs (ss) and 0.50 % (ff_rhigh_cold) in the CI run at commit b1fc17c, and
       at most 3.65 µs and 1.70 % at the crossings. The ``sense_cascode_on_vss`` fault (the copy's cascode gate on vss),
       worked out on a scratch copy with the rewake bench on the extracted core before the runt
       case was added: rewake_us read the whole window after 50 to 300 ns pulses, 5.98 to 5.99 µs,
       at tt, ss and ff_rhigh_cold, and met at ff (2.23 µs). Listed against ``rewake_us``.
   * - Q2
     - The wake and sleep benches read their dead-IP floor from a stored table of earlier trim runs.
     - minor
     - The floor is half of the range's nominal gm times U_T at the run's temperature, computed in
       the bench (1.29 µA in the 100 µS range at 27 C). The table and its script are gone.
     - Tests of ``measure.running`` with known floors at 27 and -40 C in both ranges, and the wake
       and sleep tests on dead waveforms. ``wake_us`` of the ``nb_pulldown_phase`` fault, the
       whole 50 µs after the edge at every corner in the CI run's fault run.
   * - Q3
     - A kick released by a cascoded copy lets go late, so pg passes its operating point.
     - serious
     - The pg injector keeps the uncascoded sense of pg. Only the vcp injector waits for the
       cascoded copy, and both copies are half of MP1, so both let go at the same loop current.
     - ``rewake_overshoot`` over pulses of 5 ns to 2 µs and the slow edges, and
       ``wake_overshoot``, at every corner (CI run).
   * - Q4
     - A slow en edge, timed from the pin's arrival at vdd, hides a slow wake behind its own ramp.
     - serious
     - The rewake bench starts its clock at the last edge of the internal enable (enb falling or
       enbuf rising, the later), and at the pin only when a pulse is too short to move them.
     - ``rewake_us`` with the slow case (en down and up over 100 µs each) and tests of
       ``measure.rewake`` on swapped and missing edges. The ``vcp_pullup_on_pin`` fault (the bias
       generator's enable on the pin, so vcp's pull-up has its gate on en), worked out on a scratch
       copy with the rewake bench on the extracted core: rewake_us stayed met at every corner (at
       most 3.21 µs, ss), because the trigger switches where a PMOS on the pin is nearly off and
       kick_vcp restarts the loop that vcp cuts. The runt on en (0.4·vdd for 2 µs) reaches the
       pull-up without switching the trigger, and iout0 then overshoots by 108 % at tt, 392 % at ff
       and 41 % at ff_rhigh_cold (2.1 % at ss), so the fault is listed against
       ``rewake_overshoot``. pg's pull-up on the pin instead met both rows at tt and ff_rhigh_cold
       (at most 2.49 µs and 4.1 %) and is not listed. The CI run's fault run gave the same figures.
   * - Q5
     - The row would not run where Q1 was worst.
     - serious
     - ff, -40 C, 1.98 V with high-resistance poly and high-capacitance MIM is the corner
       ff_rhigh_cold of signoff/atigm.toml, so every row of that file without a corner list is
       judged there. The pulse list holds 5 ns and 100 ns.
     - Every such row at ff_rhigh_cold in the CI run.
   * - S1
     - A search from code 0 ends at the highest code at or below its threshold, while a resistor in
       series with rext lowers the threshold, so every part would end one code low on average.
     - serious
     - The sequencer searches the complement of the code from code 31 down and keeps the lowest code
       whose gm reads at or above a threshold half a code step (0.8 %) under the target. The series
       resistor (about 1.02 kΩ, not 116 Ω, since it also takes up the vcp branch's term, S2) sets
       that threshold, and the Icarus model of the loop and comparator holds the resistor and the
       chord.
     - ``logic_failures`` (0, with four listed misses where the step is not 1.6 % and the lowest
       passing code is the nearest's neighbour, design notes, "The sequencer"), ``decision_errors``
       and ``gm_selftrim_run`` (at most +2.62 %, tt, -40 C, against ±4 %).
   * - S2
     - The chord source sees 20 mV in one state and 0.6 V in the other, and the bias generator's vcp
       branch has its NMOS on nb, so two currents that must cancel change between the states.
     - serious
     - The chord sources are cascoded on a bias that freezes with pg (0.07 to 0.29 % between the
       states over the corners). The vcp branch's NMOS keeps its gate on nb in this version, since
       atigm stays as drawn: it makes the decision read 7 to 9 % low, which the threshold resistor
       takes up at tt, 27 C, and the rest moves with corner and temperature. Moving that gate to a
       node that freezes with pg is left to the next step (README, Open items); until then the
       goal of ±2 % on ``gm_selftrim_run`` stays pending.
     - The states bench's loop-open .dc of the two states at each corner, in the design notes ("The
       vcp branch makes the decision read 7 to 9 % low"), and ``gm_selftrim_run``.
   * - S3
     - 1 pF sampling capacitors leave kT/C noise of 1.6 to 2.2 % on a decision, which no transient
       shows.
     - serious
     - 10 pF a side. The estimate from kT/C and a .noise run of nb with the loop open is 60 and
       55 µV rms at tt (0.91 % and 0.55 % at 3σ), at most 65 µV over the corners, and the selftrim
       bench adds a seeded trrandom source of 42.5 µV rms, a new value every 250 ns, at the rext pin.
       It is an estimate and says so.
     - The states bench's figures in the design notes ("The comparator's noise, an estimate") and
       ``gm_selftrim_run`` with the source.
   * - S4
     - The sequencer had no power-on reset and floated while unpowered, so a start-up with en tied
       high could leave the pd-pg switch open, and the pins would read through an unpowered mux.
     - serious
     - The always-on side (atigm_aon) holds the sequencer in reset until enbuf is high and kick_vcp
       low, gates every line out of it with that reset, and feeds the array from the pins through a
       static mux selected by cal, and during reset. The sequencer's cells and their header are not
       built yet (README, Open items), so iq_off with them is not run.
     - ``reset_unknowns`` (0), the ``startup`` row with cal = 0, and ``startup_cal`` with the
       registers started at all zeros and at all ones: the loop starts and the search ends with done
       in both, but settles only after the search, 58.8 µs at tt, against the specification's 20 µs
       (pending, and run at tt only).
   * - S5
     - The self-trim benches would push CI far past 30 minutes.
     - serious
     - One clocked transient per case at the nominal sample, at the standard xtrtol of 7 once the
       bridges kept d_cosim's time reversals off the sequencer's inputs (2.3 times less CPU); the
       five tt cases, and startup_cal's two, run side by side, and the self-trim's benches start
       first; startup_cal runs at tt only; the trim bench's transient options (KLU without the
       operating point's iteration) halved its CPU time with the same figures; the 30-sample rows
       are not built yet.
     - The CI time and the benches that take it, in the README.
   * - S6
     - A part whose nearest code is 0 or 31 would get err and fall back to the pins.
     - minor
     - A search that ends at a rail code makes two more decisions on rext alone (open and shorted)
       before err is raised.
     - ``logic_failures``: good parts at codes 0 and 31, rext open and shorted, both ranges.

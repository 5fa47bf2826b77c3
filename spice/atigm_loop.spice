* Atigm constant-gm loop

.subckt atigm_loop vdd vss enbuf enb pg pd nb rb vcn vcp tst tg td

* power-down: pg to vdd and nb to vss, so neither side of the loop carries current
* L = 1, the shortest gate that the layout rows place. pg, with C1 on it, reaches vdd 0.5 to 1.2 us
* after en falls and nb reaches vss in 40 ns; running, each leaks at most 5 pA (ff, 85 C).
xmpg pg enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit NMOS, wide-swing cascoded diode
* M1: gm/ID 9.0 at 22.2 uA for 200 uS (tt), 60 um2 of gate for the 6 % mismatch budget
xm1 d1 nb vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* M1c: same width as M1, L = 1 keeps its VGS (0.68 V at tt) low under nb
xm1c nb vcn d1 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* K = 4 side on R_B
* M2: four units of M1 for K = 4, each drawing its own mismatch
xm2a d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2b d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2c d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2d d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* M2 cascode: four units of M1c, so vcn sets M2 near the drain voltage of M1
xm2ca pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2cb pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2cc pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2cd pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* PMOS 1:1 mirror
* lvt for headroom at ss and -40 C (|VGS| 0.83 V at gm/ID 12.1), L = 2 for matching
xmp1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* L = 2 rather than 1 for less DIBL, because nb stays put while vdd moves. Five times MP1's
* width keeps its vdsat low enough that MP2's VSG at ff, 85 C holds both MP2 and MP2c saturated.
xmp1c nb vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* diode node inside the loop, so a probe between pd and pg opens only the mirror gates
xmp2 p2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* matches MP1c, so p2 follows p1
xmp2c pd vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* test access
* MR: one unit of M1 with its gate on the pin tg, in M1's matched row, for the tester's gm
xmr dr tg vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* MRc: a copy of M1c on vcn, so MR's drain follows M1's
xmrc td vcn dr vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Only a voltmeter reads nb through this switch, so its resistance adds no error. L = 1 keeps
* its leakage out of nb when tg is held at vss in use.
xmt nb tst tg vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends atigm_loop

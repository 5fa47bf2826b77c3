* Atigm start-up

.subckt atigm_startup vdd vss enb pg vcp kick_vcp

* pull-down reference
* two L = 20 in series: 0.16 uA (ss) to 0.48 uA (ff, -40 C, 1.98 V), off in power-down
xmua ref enb mu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub mu enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 4 keeps ref's capacitance, and so the delay at wake, small
xmd ref ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense of pg
* Half of MP1 on pg sources half the unit current, 1.77 uA at the least (100 uS range, code 0,
* ff, -40 C, 1.98 V, high-resistance poly), 3.7 times the pull-down there and 8 to 11 times at
* tt, ss and ff. It senses the PMOS side, which moves first at wake, so the pg injector lets go
* before pg passes its operating point; a copy of M1 on nb let go late and the outputs
* overshot by up to 200 %. A whole MP1 here would let go too early and wake too slowly at ss.
xms sense pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmm sense ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down: sense held at vss, so kick rises as soon as enb falls
xmk sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense of the loop's current through its cascode
* C1 holds pg near its running value for a microsecond after a short power-down, while vcp is
* already near vdd and the loop is cut. Half of MP1 under its own cascode on vcp carries current
* only when both pg and vcp let the loop's PMOS side conduct. It lets kick_vcp go at
* the same loop current as the pg sense lets kick go, so vcp is not held low after pg is released.
xmsc flow pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 80 um runs at 1.25 times MP1c's density, so flow sits about as far under vdd as p1 does; a copy
* at MP1c's full density would add another 0.3 pF to vcp, which the vcp injector must move
xmscc sense_loop vcp flow vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmml sense_loop ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down: held at vss, so kick_vcp fires whenever enb falls
xmkl sense_loop enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick = NOR(sense, enb), for the pg injector
* L = 1, the shortest gate that the layout rows place, keeps the off devices to pA
xmke kick enb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp kp sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkd kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick_vcp = NOR(sense_loop, enb), for the vcp injector
xmle kick_vcp enb lp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp lp sense_loop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmln kick_vcp sense_loop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld kick_vcp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injectors
* 25 to 52 uA into pg at wake (peak in the IP, ss to ff cold), 2 to 8 pA with kick at vss. Twice
* the vcp injector, because the wake at ss waits mostly on pg reaching the sense's threshold.
xmip pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmic vcp kick_vcp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atigm_startup

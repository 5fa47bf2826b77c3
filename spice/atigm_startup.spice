* Atigm start-up

.subckt atigm_startup vdd vss enb nb pg vcp

* sense
* The pull-up is on while enabled, so it sets the start-up's own supply current (0.37 uA at tt).
xmu kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 to 7 times the pull-up at nb of the 100 uS range, so kick sits near vss once the loop runs
xms kick nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: kick held at vss, so the injectors stay off
xmk kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injectors
* 9.3 to 13.4 uA with kick at vdd, 0.7 pA at ff with kick at vss
xmip pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmic vcp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atigm_startup

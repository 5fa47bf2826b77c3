* Atigm pd-pg switch: closed with open at 0, so the loop runs as in atigm

.subckt atigm_pgswitch vdd vss pd pg open

* openb
xinvn openb open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp openb open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* transmission gate
* 4 um a side keeps it near 2 kOhm at ss, below MP2's own 1/gm in the 200 uS range, so the
* mirror pole moves down a little and the loop stays as compensated. Equal widths let the two
* gate edges cancel through their overlap capacitance.
xswn pd openb pg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp pd open pg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on pg
* Each takes back the channel charge that its switch half leaves on pg as it opens, so pg
* keeps its running value on C1 to a few uV.
xdumn pg open pg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump pg openb pg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends atigm_pgswitch

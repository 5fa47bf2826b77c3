* Atigm pd-pg switch: closed with open at 0, so the loop runs as in atigm

.subckt atigm_pgswitch vdd vss pd pg open

* openb and openi from a matched pair of inverters, so that each switch half and its dummy
* change on the same edge
xinvn openb open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp openb open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn openi openb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp openi openb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gate
* lvt on both sides: pg sits at 0.86 V at ss, -40 C and 1.62 V, where a regular pair of 4 um gave
* 204 kOhm. This pair gives 2.5 kOhm there and 0.3 to 0.9 kOhm at tt, near MP2's own 1/gm in the
* 200 uS range, so the mirror pole moves down a little.
xswn pd openb pg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswp pd openi pg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half-size dummies on pg
* Each takes back the channel charge that its switch half leaves on pg as it opens.
xdumn pg openi pg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump pg openb pg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends atigm_pgswitch

* Flat core as extraction writes it: hierarchy folded into net names with "_",
* the start-up sense device listed ahead of M1 with the same size, one M1 finger
* with drain and source swapped, M2 units that also have gate nb, and an injector on each kick net

.subckt atigm_core vdd vss rng trim0 trim1 trim2 trim3 trim4 pg pd nb rb vcs nbo kick_vcp
X0 xstartup_sense nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X1 xloop_d1 nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X2 vss nb xloop_d1 vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X3 nb xloop_vcn xloop_d1 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
X4 xloop_d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
X5 xloop_d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
X6 xstartup_kick xstartup_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 pg xstartup_kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 xloop_p1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X9 nb xloop_vcp xloop_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
X10 xloop_vcp kick_vcp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atigm_core

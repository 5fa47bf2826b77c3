* Bench top around a flat core as extraction writes it, with the Tian probe splitting pd from pg:
* MP2 in two fingers (one with drain and source swapped), MP1 and a bias copy on pg, M2 in two
* fingers (one swapped), and M1, the start-up sense device and the replica, which share gate nb
* or size with them but not their nets

.subckt atigm_core vdd vss rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp
X0 xloop_p2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
X1 vdd pd xloop_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
X2 xloop_p1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
X3 pd vcp xloop_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
X4 xloop_d2 nb rb vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X5 rb nb xloop_d2 vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X6 xloop_d1 nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X7 xstartup_kick nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X8 xloop_dr tg vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends atigm_core

.subckt atigm_casbias vdd vss pg nb vcn vcp vcs nbo
xmpn vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends atigm_casbias

xcore vdd 0 rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp atigm_core
xcasbias vdd 0 pg nb vcn vcp vcs nbo atigm_casbias
vi pd pg dc 0 ac 0

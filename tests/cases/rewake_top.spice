* Stand-in IP: an inverter at the top level makes enb, which the core takes
.subckt atigm_core vdd vss en enb nb
X0 nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atigm_core
.subckt atigm vdd vss en iout0
xcore vdd vss en enb nb atigm_core
X1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends atigm
xdut vdd 0 en iout0 atigm

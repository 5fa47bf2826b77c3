* Atigm enable: en's complement for the power-down switches

.subckt atigm_enable vdd vss en enb
* drives the power-down switches and the start-up (about 30 fF) in 17 to 22 ns; L = 1, because
* the layout rows place no shorter gate
xmpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atigm_enable

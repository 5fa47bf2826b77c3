* Atigm enable: en's complement for the power-down switches

.subckt atigm_enable vdd vss en enb
* drives the gates of the power-down switches only, so minimum length and a 2:1 PMOS are enough
xmpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends atigm_enable

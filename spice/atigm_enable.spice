* Atigm enable: en through a Schmitt trigger to enbuf and its complement enb

.subckt atigm_enable vdd vss en enb enbuf

* Schmitt trigger, st = not en
* Only these two gates hang on the pin. The feedback pair lifts the NMOS stack's middle node while st is
* high and pulls the PMOS stack's middle node down while st is low, which splits the thresholds.
xmn1 st en sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 sn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnf sn st vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 st en sp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 sp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf sp st vss vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enbuf drives the pull-ups on pg and vcp, enb the pull-downs and the start-up (about 30 fF). enb
* follows enbuf by one stage, so the pull-ups are off before the start-up is armed.
xmpb enbuf st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb enbuf st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe enb enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne enb enbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atigm_enable

* Atigm output sink, two units, each twice the nbo replica, so I_ref for its I_ref/4

.subckt atigm_sink iout nbo vcs vss
* bottom: gm/ID 18 at 22.6 uA (ss, code 31), edge about 0.11 V
xmba s nbo vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmbb s nbo vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* cascode: gm/ID 20 at the same current, edge about 0.10 V, so 0.32 V keeps both saturated
xmca iout vcs s vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcb iout vcs s vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends atigm_sink

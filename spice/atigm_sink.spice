* Atigm output sink, two units, each twice the nbo replica, so I_ref for its I_ref/4
* Each unit is drawn as two fingers around the middle node s, so the bottom fingers are the
* replica's 7 um and the junctions are the drawn ones.

.subckt atigm_sink iout nbo vcs vss
* bottom: gm/ID 18 at 22.6 uA (ss, code 31), edge about 0.11 V
xmba s nbo vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmbb s nbo vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* cascode: gm/ID 20 at the same current, edge about 0.10 V, so 0.32 V keeps both saturated
xmca iout vcs s vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmcb iout vcs s vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
.ends atigm_sink

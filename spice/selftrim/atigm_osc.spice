* Atigm self-trim clock: a current-starved ring on a copy of the loop current, gated by run

.subckt atigm_osc vdd vss pg run rng clk

* run's complement
xmpr runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias from copies on pg
* MP1's device at 1/22 of its width, about 1 uA in the 200 uS range
xmca ca pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18
* The loop current is 3.2 times lower in the 100 uS range, so this second copy joins there and
* keeps the ring's current, and so its frequency, about the same in both ranges.
xmcb cb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr cb rng ca vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The switch sits on the drain side, where its drop costs no current. Off with run = 0, so the
* copies carry nothing.
xmsw vbn runb ca vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode for the starving devices, which copy it 1:1
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the starving devices off with run = 0
xmnoff vbn runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring of five, only the falls starved
* NAND with run: n1 sits high with run = 0, so the ring stops in a known state
xmp1a n1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1b n1 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1a n1 n5 m1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1b m1a run m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4.5

xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 n2 n1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4.5

xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 n3 n2 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4.5

xmp4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 n4 n3 m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 m4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4.5

xmp5 n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 n5 n4 m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5 m5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4.5

* output buffer from n1, three stages, so clk is low with run = 0
xmpo1 o1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmno1 o1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpo2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmno2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the sequencer's clock tree, about 20 fF
xmpo3 clk o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno3 clk o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atigm_osc

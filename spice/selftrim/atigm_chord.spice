* Atigm chord sources, their steering into nb and rxi, and the threshold resistor

.subckt atigm_chord vdd vss pg nb rext run open steer srng chkopen chkshort rxi

* run inverted
xrunn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias vcasp
* The bias generator's vcp branch at half its current, with a diode copy of the cascodes below, sunk
* by a copy of the sink on nk, so vcasp freezes with pg. The series switch cuts it with run at 0, and
* vcasp is then held at vss so that the cascodes conduct at once when run rises and the bias can't
* stay at zero current.
xmvs vtop runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvb vq vcasp vtop vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmvbb vp vcasp vq vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmvd vcasp vcasp vp vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmvn vcasp nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvoff vcasp runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink bias nk
* the same cell as each half of the chord source, so the sink takes half of it
xmkc ks pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmks kd runb ks vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkk nk vcasp kd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
* L = 8 gives the sink about 30 MOhm at I_ref/8, which reads as 0.04 % of gm in the 100 uS range
xmkd nk nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkoff nk runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink of I_d/2 from nb, on in every state while run is high
xmsink nb nk vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* chord source, two halves of about I_ref/8
* Each half is an eighth of MP1's W/L at L = 4 under a cascode of MP1c's density at L = 4. At L = 2
* for both, as MP1 and MP1c are drawn, a half gave 0.28 % less at nb's 0.65 V than at rxi's 20 mV;
* at L = 4 it gives 0.10 % less (100 uS range, tt). The run switch sits between copy and cascode,
* where its few mV leave the copy in saturation.
xmh1c s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmh1s t1 runb s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh1k h1 vcasp t1 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmh2c s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmh2s t2 runb s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2k h2 vcasp t2 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* steering
* loop closed: h1 to nb and h2 to vss, so nb nets zero against the sink and the loop settles
* at its own point. State A: both halves to rxi (h2 to vss in the 200 uS range). State B: both
* to nb. With chkopen both stay on rxi, so an open rext sits near vdd at the strobe.
* chkshort needs nothing here: the comparator weighs a quarter of the nb step against rxi.
* nb1 = run & (~open | steer & ~chkopen), rx1 = run & open & (~steer | chkopen)
* nb2 = run & open & steer & ~chkopen, rx2 = rx1 & ~srng, gnd2 = run & ~nb2 & ~rx2
xopi openb open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopp openb open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsti steerb steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp steerb steer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchi chkopenb chkopen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp chkopenb chkopen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsri srngb srng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp srngb srng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* b = steer & ~chkopen, as its complement bb = NAND(steer, chkopenb)
xbn1 bb steer bx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 bx chkopenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 bb steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 bb chkopenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nb1b = NAND(run, NAND(open, bb)), as open & bb is the complement of (~open | b)
xan1 ab open ax vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2 ax bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 ab open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap2 ab bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1 nb1b run cx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2 cx ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1 nb1b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2 nb1b ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1 nb1 nb1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 nb1 nb1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rx1b = NAND(run, open, ~steer | chkopen), the last as NAND(steer, chkopenb)
xen1 rx1b run ex vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2 ex open ey vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3 ey bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xep1 rx1b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xep2 rx1b open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xep3 rx1b bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1 rx1 rx1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp1 rx1 rx1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nb2b = NAND(run, open, b), b from bb
xbi bs bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbip bs bb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 nb2b run gx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 gx open gy vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 gy bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 nb2b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 nb2b open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 nb2b bs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn1 nb2 nb2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp1 nb2 nb2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rx2b = NAND(rx1, srngb)
xin1 rx2b rx1 ix vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2 ix srngb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 rx2b rx1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 rx2b srngb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjn1 rx2 rx2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjp1 rx2 rx2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gnd2 = run & nb2b & rx2b, as NOR(runb, nb2, rx2)
xkn1 gnd2 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 gnd2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn3 gnd2 rx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 gk runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 gl nb2 gk vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp3 gnd2 rx2 gl vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches
* Full gates into nb and rxi: at ss, -40 C and 1.62 V nb sits at 0.75 V in the 200 uS range, where
* an NMOS alone passed half the chord, and an open rext must pull rxi near vdd for the open check.
* L = 0.5 keeps an off switch's leakage into nb to pA.
xsw1n h1 nb1 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1q h1 nb1b nb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1r h1 rx1 rxi vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1p h1 rx1b rxi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2n h2 nb2 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2q h2 nb2b nb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2r h2 rx2 rxi vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2p h2 rx2b rxi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2g h2 gnd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold resistor, about 1.02 kOhm at tt: it puts the decision half a code step under the target.
* Besides the chord's own 0.35 %, it takes up the 7 to 9 % that the drawn bias generator's vcp branch
* (its NMOS gate on nb) makes the decision read low, so it must return to about 116 Ohm once that gate
* moves to a node that freezes with pg.
xrthr rxi rext vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=16.7

.ends atigm_chord

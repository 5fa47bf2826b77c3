* Stand-in core for the bench tests: the IP's hierarchy and net names, crude sizes

.subckt atigm_loop vdd vss pg pd nb rb vcn vcp
* M1 in two fingers, so the reader has to sum them
xm1a d1 nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm1b d1 nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm1c nb vcn d1 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2a d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2b d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2c d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2d d2 nb rb vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2ca pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2cb pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2cc pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2cd pd vcn d2 vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmp1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1c nb vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 p2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2c pd vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends atigm_loop

.subckt atigm_rtrim rb vss rng trim0 trim1 trim2 trim3 trim4
xra0 rb a1 vss sky130_fd_pr__res_high_po w=1 l=17.92
xra1 a1 a2 vss sky130_fd_pr__res_high_po w=5 l=36.44
xsa4 a1 trim4 a2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xra2 a2 a3 vss sky130_fd_pr__res_high_po w=5 l=17.58
xsa3 a2 trim3 a3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xra3 a3 a4 vss sky130_fd_pr__res_high_po w=5 l=8.15
xsa2 a3 trim2 a4 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xra4 a4 a5 vss sky130_fd_pr__res_high_po w=5 l=3.44
xsa1 a4 trim1 a5 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xra5 a5 vss vss sky130_fd_pr__res_high_po w=5 l=1.08
xsa0 a5 trim0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsb rb rng b0 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrb0 b0 b1 vss sky130_fd_pr__res_high_po w=1 l=17.92
xrb1 b1 b2 vss sky130_fd_pr__res_high_po w=5 l=36.44
xsb4 b1 trim4 b2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrb2 b2 b3 vss sky130_fd_pr__res_high_po w=5 l=17.58
xsb3 b2 trim3 b3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrb3 b3 b4 vss sky130_fd_pr__res_high_po w=5 l=8.15
xsb2 b3 trim2 b4 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrb4 b4 b5 vss sky130_fd_pr__res_high_po w=5 l=3.44
xsb1 b4 trim1 b5 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrb5 b5 vss vss sky130_fd_pr__res_high_po w=5 l=1.08
xsb0 b5 trim0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends atigm_rtrim

.subckt atigm_startup vdd vss nb pg vcp kick_vcp
* the sense device also has gate nb and source vss, on its own drain kick
xms kick nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1 pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 vcp kick_vcp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atigm_startup

.subckt atigm_casbias vdd vss pg nb vcn vcp vcs nbo
xmbn vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbp vcp nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmdp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbs vcs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmds vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbo nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdo nbo nbo vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends atigm_casbias

.subckt atigm_c1 pg vdd
xc1a pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1c pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1d pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends atigm_c1

.subckt atigm_core vdd vss rng trim0 trim1 trim2 trim3 trim4 pg pd nb rb vcs nbo kick_vcp
xloop vdd vss pg pd nb rb vcn vcp atigm_loop
xrtrim rb vss rng trim0 trim1 trim2 trim3 trim4 atigm_rtrim
xstartup vdd vss nb pg vcp kick_vcp atigm_startup
xcasbias vdd vss pg nb vcn vcp vcs nbo atigm_casbias
xc1 pg vdd atigm_c1
.ends atigm_core

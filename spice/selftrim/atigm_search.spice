* Atigm self-trim search block: pd-pg switch, chord sources, comparator, clock and the always-on side

.subckt atigm_search vdd vss pd pg nb rext enbuf kick_vcp cal rng trim0 trim1 trim2 trim3 trim4
+ s_run s_open s_steer s_zero s_strobe s_chkopen s_chkshort s_srng s_scode0 s_scode1 s_scode2 s_scode3 s_scode4
+ s_usepins s_done s_err
+ clk rst_n cmp crng ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 done err code0 code1 code2 code3 code4

xaon vdd vss enbuf kick_vcp cal rng trim0 trim1 trim2 trim3 trim4
+ s_run s_open s_steer s_zero s_strobe s_chkopen s_chkshort s_srng s_scode0 s_scode1 s_scode2 s_scode3 s_scode4
+ s_usepins s_done s_err
+ rst_n run open steer zero strobe chkopen chkshort srng
+ crng ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 done err code0 code1 code2 code3 code4 atigm_aon

xswitch vdd vss pd pg open atigm_pgswitch
xchord vdd vss pg nb rext run open steer srng chkopen chkshort rxi atigm_chord
xcmp vdd vss nb rxi run zeroa strobe chkopen chkshort cmp atigm_cmp

* zeroa = zero | run & ~open: the comparator is held zeroed whenever the pd-pg switch is closed while run is
* high, so the sampling capacitors follow nb and rxi from x at its trip point. With x floating until the first
* state A, the loop's wake carried x off, and zeroing it there kicked nb by 0.2 V and rxi by 0.3 V; rxi was
* still 6 mV high at the sample, and the first decision of the clocked run at tt, 85 C passed code 15 at -4.5 %.
* Gates at L = 1 for leakage, as the block's other logic.
xzgn1 zerob zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzgp1 zerob zero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzgn2 openb open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzgp2 openb open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* heldb = NAND(run, openb)
xzgn3 heldb run zm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzgn4 zm1 openb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzgp3 heldb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzgp4 heldb openb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* zeroa = NAND(zerob, heldb)
xzgn5 zeroa zerob zm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzgn6 zm2 heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzgp5 zeroa zerob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzgp6 zeroa heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the ring runs on the range in use, whose loop current it copies
xosc vdd vss pg run crng clk atigm_osc

.ends atigm_search

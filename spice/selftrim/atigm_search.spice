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
xcmp vdd vss nb rxi run zero strobe chkopen chkshort cmp atigm_cmp

* the ring runs on the range in use, whose loop current it copies
xosc vdd vss pg run crng clk atigm_osc

.ends atigm_search

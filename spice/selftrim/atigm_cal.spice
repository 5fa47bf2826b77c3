* Atigm with self-trim: atigm_open, the search block and the sequencer through d_cosim
* The bench defines the d_cosim model atigm_seq, whose sim_args hold the compiled sequencer's absolute path.

* Bridges switch at half the supply and drive the always-on gates from rail to rail. The sequencer sees an
* input 1 ps after its crossing, so that the time step which ends on the event is 1 ps long and ngspice does
* not reject it after d_cosim has clocked Icarus over it (design notes, "The sequencer ran ahead of ngspice
* under d_cosim").
.model atigm_cal_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model atigm_cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

.subckt atigm_cal vdd vss en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 cal rext
+ done err code0 code1 code2 code3 code4

xopen vdd vss en crng ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 tst tg td iout0 iout1 iout2 iout3 pd pg rb nb enbuf kick_vcp
+ atigm_open

xsearch vdd vss pd pg nb rext enbuf kick_vcp cal rng trim0 trim1 trim2 trim3 trim4
+ s_run s_open s_steer s_zero s_strobe s_chkopen s_chkshort s_srng s_scode0 s_scode1 s_scode2 s_scode3 s_scode4
+ s_usepins s_done s_err
+ clk rst_n cmp crng ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 done err code0 code1 code2 code3 code4 atigm_search

* sequencer: in[4:0] = {clk, rst_n, cal, rng, cmp}, out[15:0] = {run, open, ..., done, err}, MSB first
aadc [clk rst_n cal rng cmp] [d_clk d_rst_n d_cal d_rng d_cmp] atigm_cal_adc
aseq [d_clk d_rst_n d_cal d_rng d_cmp]
+ [d_run d_open d_steer d_zero d_strobe d_chkopen d_chkshort d_srng d_scode4 d_scode3 d_scode2 d_scode1 d_scode0
+ d_usepins d_done d_err] atigm_seq
adac [d_run d_open d_steer d_zero d_strobe d_chkopen d_chkshort d_srng d_scode4 d_scode3 d_scode2 d_scode1 d_scode0
+ d_usepins d_done d_err]
+ [s_run s_open s_steer s_zero s_strobe s_chkopen s_chkshort s_srng s_scode4 s_scode3 s_scode2 s_scode1 s_scode0
+ s_usepins s_done s_err] atigm_cal_dac

.ends atigm_cal

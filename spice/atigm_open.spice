* atigm_open: atigm with the loop broken between pd and pg, and pd, pg and rb on pins, for the
* loop-gain bench, and nb, enbuf and kick_vcp on pins for the self-trim; include the leaf cells before this file
.subckt atigm_open vdd vss en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 pd pg rb nb enbuf kick_vcp
xcore vdd vss en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp kick_vcp atigm_core
xcasbias vdd vss enbuf enb pg nb vcn vcp vcs nbo atigm_casbias
xc1 pg vdd atigm_c1

xsink0 iout0 nbo vcs vss atigm_sink
xsink1 iout1 nbo vcs vss atigm_sink
xsink2 iout2 nbo vcs vss atigm_sink
xsink3 iout3 nbo vcs vss atigm_sink
.ends atigm_open

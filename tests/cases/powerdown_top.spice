* Stand-in top with the IP's ports around the flat core of gm_core_extracted.spice
.include standin/atigm_sink.spice
.subckt atigm vdd vss en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3
xcore vdd vss rng trim0 trim1 trim2 trim3 trim4 pg pg nb rb vcs nbo kick_vcp atigm_core
xsink0 iout0 nbo vcs vss atigm_sink
xsink1 iout1 nbo vcs vss atigm_sink
xsink2 iout2 nbo vcs vss atigm_sink
xsink3 iout3 nbo vcs vss atigm_sink
.ends atigm

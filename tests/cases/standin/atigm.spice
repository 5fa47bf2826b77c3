* Stand-in top for the bench tests: core, four sinks, pd joined to pg

.subckt atigm vdd vss rng trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3
xcore vdd vss rng trim0 trim1 trim2 trim3 trim4 pg pg nb rb vcs nbo kick_vcp atigm_core
xsink0 iout0 nbo vcs vss atigm_sink
xsink1 iout1 nbo vcs vss atigm_sink
xsink2 iout2 nbo vcs vss atigm_sink
xsink3 iout3 nbo vcs vss atigm_sink
.ends atigm

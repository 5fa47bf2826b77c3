Atigm R_B trim span with the core unpowered
.include rspan.spice
xcore vdd 0 en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pg nb rb vdd vdd kick_vcp atigm_core
.end

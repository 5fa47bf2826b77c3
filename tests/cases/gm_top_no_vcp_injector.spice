* Bench top around gm_core_no_vcp_injector.spice
.include gm_core_no_vcp_injector.spice
.include standin/atigm_sink.spice
.include standin/atigm.spice
xdut vdd 0 rng trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 atigm

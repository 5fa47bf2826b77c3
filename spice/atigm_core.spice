* atigm_core: constant-gm loop with its test access, R_B trim array, start-up and enable (the drawn core)
.include atigm_loop.spice
.include atigm_rtrim.spice
.include atigm_startup.spice
.include atigm_enable.spice

.subckt atigm_core vdd vss en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pd nb rb vcn vcp kick_vcp
xloop vdd vss enbuf enb pg pd nb rb vcn vcp tst tg td atigm_loop
xrtrim rb vss rng trim0 trim1 trim2 trim3 trim4 atigm_rtrim
xstartup vdd vss enb pg vcp kick_vcp atigm_startup
xenable vdd vss en enb enbuf atigm_enable
.ends atigm_core

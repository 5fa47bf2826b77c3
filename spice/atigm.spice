* atigm: core, cascode bias generator, C1 and four sinks; include the leaf cells before this file
.subckt atigm vdd vss en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3
* the PMOS diode of the loop closes here (pd joined to pg)
xcore vdd vss en enb enbuf rng trim0 trim1 trim2 trim3 trim4 tst tg td pg pg nb rb vcn vcp kick_vcp atigm_core
xcasbias vdd vss enbuf enb pg nb vcn vcp vcs nbo atigm_casbias
xc1 pg vdd atigm_c1

* four separate sinks, so each draws its own mismatch
xsink0 iout0 nbo vcs vss atigm_sink
xsink1 iout1 nbo vcs vss atigm_sink
xsink2 iout2 nbo vcs vss atigm_sink
xsink3 iout3 nbo vcs vss atigm_sink

* Every leaf is drawn and extracted. The wires between them are drawn only with the macro, and until
* then carry no load here (design notes, "Wire loads between drawn cells").
.ends atigm

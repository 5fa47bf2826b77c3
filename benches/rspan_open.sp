Atigm R_B trim span with the macro unpowered, its loop open so that rb is on a pin
.include rspan.spice
xopen vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td 0 0 0 0 pg pg rb nb_open enbuf_open kick_vcp_open atigm_open
.end

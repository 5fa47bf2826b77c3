* Atigm loop gain with 3 pF across R_B: atigm_open, loads, pins and Tian's probe between pd and pg

* atigm_open: the macro with the loop open between pd and pg, each output loaded as the next stage would
xcore vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 pd pg rb nb_open enbuf_open kick_vcp_open atigm_open
xload0 iout0 iout0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload1 iout1 iout1 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 iout2 iout2 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3 iout3 iout3 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* pins through 1 kOhm, en at vdd
ven en_drive 0 {vdd}
ren en_drive en 1k
vrng rng_drive 0 0
rrng rng_drive rng 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 1k

* test access at vss, as in use
rtst tst 0 1k
rtg tg 0 1k
rtd td 0 1k

* Tian probe in the wire from pd to pg. Both sources are zero at DC, so the loop stays closed
* for the operating point and each side keeps its own load.
vi pd pg dc 0 ac 0
ii 0 pd dc 0 ac 0

* parasitic across R_B
cb rb 0 3p

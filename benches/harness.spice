* Atigm bench harness: supplies, pins, the IP and loads on iout1..iout3
* Decks set en, rng, code and tramp ahead of this file. Every source ramps from 0 V
* over tramp in a transient and holds its dc value in op, dc and ac.

* the IP's supply through 1 ohm, the loads on a source of their own
vdd vdd_source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rvdd vdd_source vdd 1
vload vload 0 dc {vdd} pwl(0 0 {tramp} {vdd})

.include pins.spice

xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm

* next stage: a diode-connected PMOS mirror input on its own supply
xload1 iout1 iout1 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 iout2 iout2 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3 iout3 iout3 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

Atigm power-down currents: en held at 0 from the supply ramp on, every output into its own load
.param en=0 rng=0 code=16 tramp=10u

* the IP's supply through 1 ohm, the loads on a source of their own
vdd vdd_source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rvdd vdd_source vdd 1
vload vload 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* pins through 1 kOhm, en at vss
.include pins.spice

xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm

* each output through a 0 V probe into a diode-connected PMOS, as the next stage would load it
vout0 iout0 l0 0
vout1 iout1 l1 0
vout2 iout2 l2 0
vout3 iout3 l3 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload1 l1 l1 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 l2 l2 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3 l3 l3 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58


.control
set num_threads=1
save i(vdd) i(vout0) i(vout1) i(vout2) i(vout3)

* The post takes the mean of the last 200 us and fails unless it agrees with the 200 us before it
* (measure.off). Leakage of pA moves the inner nodes for about a millisecond at tt, hence 2 ms.
tran 1u 2m
let idd = -i(vdd)
let i0 = -i(vout0)
let i1 = -i(vout1)
let i2 = -i(vout2)
let i3 = -i(vout3)
wrdata off_low.txt idd i0 i1 i2 i3

alterparam rng=1
reset
tran 1u 2m
let idd = -i(vdd)
let i0 = -i(vout0)
let i1 = -i(vout1)
let i2 = -i(vout2)
let i3 = -i(vout3)
wrdata off_high.txt idd i0 i1 i2 i3
.endc
.end

Atigm quiescent current of its own supply, outputs on their own supply
.param en=1 rng=1 code=16 tramp=10u
.include harness.spice

vout0 iout0 l0 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* iq is printed only once iout0 agrees with the operating point within 0.5 %. The same probe in
* the startup deck wandered up to 0.6 % at the default reltol of 1e-3 with every node at its
* operating point (ss, -40 C, 1.46 V), so this deck gets the startup deck's 1e-5.
.option reltol=1e-5

.control
set num_threads=1
save i(vout0) i(vdd)

* 200 uS range
op
wrdata iq_high_op.txt i(vout0)
tran 20n 60u
wrdata iq_high_iout.txt i(vout0)
wrdata iq_high_idd.txt i(vdd)

* 100 uS range
alterparam rng=0
reset
op
wrdata iq_low_op.txt i(vout0)
tran 20n 60u
wrdata iq_low_iout.txt i(vout0)
wrdata iq_low_idd.txt i(vdd)
.endc
.end

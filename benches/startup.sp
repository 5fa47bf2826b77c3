Atigm start-up after a 10 us supply ramp
.param en=1 rng=0 code=16 tramp=10u
.include harness.spice

* iout0 through a 0 V probe into its load
vout0 iout0 l0 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* The settle check compares the transient with the operating point within 0.5 %. At the default
* reltol of 1e-3 the probe's current wandered up to 0.6 % once the time step grew after the ramp
* (ss, -40 C, 1.46 V), with every node at its operating point; 1e-5 holds it within 0.02 %.
.option reltol=1e-5

.control
set num_threads=1
save i(vout0)

* 100 uS range: final value from the operating point, then the ramp from zero
op
wrdata startup_low_op.txt i(vout0)
tran 20n 60u
wrdata startup_low_tran.txt i(vout0)

* 200 uS range
alterparam rng=1
reset
op
wrdata startup_high_op.txt i(vout0)
tran 20n 60u
wrdata startup_high_tran.txt i(vout0)
.endc
.end

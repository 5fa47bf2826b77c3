Atigm sink output current from 0.4 to 1.4 V
.param en=1 rng=0 code=16 tramp=10u
.include harness.spice

* iout0 held by the sweep source, iout1..iout3 on their loads
vout0 iout0 0 dc 0.9

.control
set num_threads=1
save i(vout0)

* code 16 and code 31 (the largest current) in both ranges
dc vout0 0.4 1.4 0.01
wrdata sink_low_16.txt i(vout0)
alterparam code=31
reset
dc vout0 0.4 1.4 0.01
wrdata sink_low_31.txt i(vout0)
alterparam rng=1
reset
dc vout0 0.4 1.4 0.01
wrdata sink_high_31.txt i(vout0)
alterparam code=16
reset
dc vout0 0.4 1.4 0.01
wrdata sink_high_16.txt i(vout0)
.endc
.end

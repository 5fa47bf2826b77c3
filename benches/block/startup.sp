Atigm start-up from zero at the crossings of the corners
* Run from a folder that holds corner.spice (scripts/block.py writes it).
.include corner.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm.spice
.param en=1 rng=1 code=31 tramp=10u
.include ../../../benches/harness.spice

vout0 iout0 l0 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
save i(vout0) i(vdd) v(xdut.xcore.xstartup.kick)
foreach range 1 0
  foreach point 0 16 31
    alterparam rng=$range
    alterparam code=$point
    reset
    op
    let final = -i(vout0)
    let supply = -i(vdd)
    echo "range $range code $point op iout0 $&final supply $&supply"
    tran 20n 30u
    meas tran at12 find i(vout0) at=12u
    meas tran at20 find i(vout0) at=20u
    meas tran at30 find i(vout0) at=30u
    meas tran kickmax max v(xdut.xcore.xstartup.kick) from=25u to=30u
    echo "range $range code $point tran iout0 at 12, 20 and 30 us $&at12 $&at20 $&at30 kick $&kickmax"
  end
end
.endc
.end

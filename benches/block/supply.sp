Atigm gm of M1 and the bias voltages against supply
* Run from a folder that holds corner.spice (scripts/block.py writes it).
.include corner.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm.spice
.param en=1 rng=1 code=16 tramp=10u
.include ../../../benches/harness.spice

vout0 iout0 l0 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
foreach range 0 1
  alterparam rng=$range
  foreach supply 1.62 1.8 1.98
    alterparam vdd=$supply
    reset
    op
    let gm = @m.xdut.xcore.xloop.xm1.msky130_fd_pr__nfet_01v8[gm]
    let id = @m.xdut.xcore.xloop.xm1.msky130_fd_pr__nfet_01v8[id]
    let vcn = v(xdut.vcn)
    let vcp = v(vdd) - v(xdut.vcp)
    let d1 = v(xdut.xcore.xloop.d1)
    let d2 = v(xdut.xcore.xloop.d2) - v(xdut.rb)
    let p1 = v(vdd) - v(xdut.xcore.xloop.p1)
    let p2 = v(vdd) - v(xdut.xcore.xloop.p2)
    let iout = -i(vout0)
    echo "range $range vdd $supply gm $&gm id $&id iout $&iout vcn $&vcn vdd-vcp $&vcp d1 $&d1 d2-rb $&d2 vsd1 $&p1 vsd2 $&p2"
  end
end
.endc
.end

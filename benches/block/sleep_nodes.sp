Atigm bias nodes and sink source after en falls
* Run from a folder that holds corner.spice (scripts/block.py writes it).
.include corner.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm.spice
.param rng=1 code=16 tramp=10u
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies as in the harness, en falling in 10 ns at 30 us
vdd vdd_source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rvdd vdd_source vdd 1
vload vload 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ven pen 0 dc {vdd} pwl(0 0 {tramp} {vdd} 30u {vdd} 30.01u 0)
vrng prng 0 dc {rng*vdd} pwl(0 0 {tramp} {rng*vdd})
vtrim0 ptrim0 0 dc {b0*vdd} pwl(0 0 {tramp} {b0*vdd})
vtrim1 ptrim1 0 dc {b1*vdd} pwl(0 0 {tramp} {b1*vdd})
vtrim2 ptrim2 0 dc {b2*vdd} pwl(0 0 {tramp} {b2*vdd})
vtrim3 ptrim3 0 dc {b3*vdd} pwl(0 0 {tramp} {b3*vdd})
vtrim4 ptrim4 0 dc {b4*vdd} pwl(0 0 {tramp} {b4*vdd})
ren pen en 1k
rrng prng rng 1k
rtrim0 ptrim0 trim0 1k
rtrim1 ptrim1 trim1 1k
rtrim2 ptrim2 trim2 1k
rtrim3 ptrim3 trim3 1k
rtrim4 ptrim4 trim4 1k
rtst tst 0 1k
rtg tg 0 1k
rtd td 0 1k

xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 tst tg td iout0 iout1 iout2 iout3 atigm
vout0 iout0 l0 0
xload0 l0 l0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload1 iout1 iout1 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 iout2 iout2 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3 iout3 iout3 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
save v(vdd) i(vout0) v(xdut.vcp) v(xdut.vcn) v(xdut.nbo) v(xdut.xsink0.s)
foreach range 1 0
 foreach point 16 31
  alterparam rng=$range
  alterparam code=$point
  reset
  tran 2n 34u 28u

  * times from the start of en's fall to within 18 mV (1 % of 1.8 V) of the rail
  let top = v(vdd) - 0.018
  meas tran vcp_up when v(xdut.vcp)=top rise=1 from=30u
  meas tran vcn_down when v(xdut.vcn)=0.018 fall=1 from=30u
  meas tran nbo_down when v(xdut.nbo)=0.018 fall=1 from=30u
  meas tran source_min min v(xdut.xsink0.s) from=30u to=34u
  let vcp_ns = (vcp_up - 30u) * 1e9
  let vcn_ns = (vcn_down - 30u) * 1e9
  let nbo_ns = (nbo_down - 30u) * 1e9
  let source_mv = source_min * 1e3
  echo "range $range, code $point: vcp $&vcp_ns ns, vcn $&vcn_ns ns, nbo $&nbo_ns ns, sink source min $&source_mv mV"
 end
end
.endc
.end

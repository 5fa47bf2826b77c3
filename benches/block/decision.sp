Atigm one self-trim decision at one code, R_ext each side of the threshold (scripts/block.py benches/block/decision.sp tt)
* Run from a folder that holds corner.spice: python3 scripts/block.py benches/block/decision.sp CORNER writes it
* and runs this deck with plain ngspice in build/block/decision_CORNER. Set rng and code below.
* M1's gm at the code, with the loop closed through the pd-pg switch, sets the threshold
* R_ext = 1/gm - 116 Ohm (2/gm in the 200 uS range). The deck runs the two states with R_ext
* 3 % under and 3 % over it and prints cmp, which must read 0 under (the threshold is then above
* gm) and 1 over.
.include corner.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm_open.spice
.include ../../../spice/selftrim/atigm_pgswitch.spice
.include ../../../spice/selftrim/atigm_chord.spice
.include ../../../spice/selftrim/atigm_cmp.spice
.param rng=0 code=16
.csparam rng={rng} vdd={vdd}
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* the loop, closed through the switch
xdut vdd 0 en rng trim0 trim1 trim2 trim3 trim4 0 tg td iout0 iout1 iout2 iout3 pd pg rb nb enbuf kick_vcp atigm_open
xswitch vdd 0 pd pg open atigm_pgswitch
xchord vdd 0 pg nb rext run open steer srng chkopen chkshort rxi atigm_chord
xcmp vdd 0 nb rxi run zero strobe chkopen chkshort cmp atigm_cmp
rext rext 0 10k
ccmp cmp 0 10f

* supplies, pins and loads as in the harness
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vrng rng 0 {rng*vdd}
vsrng srng 0 {rng*vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
vtrim4 trim4 0 {b4*vdd}
vtg tg 0 0
vtd td 0 0
xload0 iout0 iout0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload1 iout1 iout1 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 iout2 iout2 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3 iout3 iout3 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* One decision as the sequencer clocks it at 4 MHz: settle, state A zeroed (1 us), hold (250 ns),
* state B (1 us), strobe (250 ns). zero and strobe start high, so the operating point has the
* comparator's stages and its latch defined.
vrun run 0 {vdd}
vchkopen chkopen 0 0
vchkshort chkshort 0 0
vopen open 0 pwl(0 0 1u 0 1.002u {vdd} 3.5u {vdd} 3.502u 0)
vzero zero 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vsteer steer 0 pwl(0 0 2.25u 0 2.252u {vdd} 3.5u {vdd} 3.502u 0)
vstrobe strobe 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0 3.25u 0 3.252u {vdd} 3.5u {vdd} 3.502u 0)

.control
set num_threads=1
save v(nb) v(rxi) v(cmp)
op
let gm = @m.xdut.xcore.xloop.xm1.msky130_fd_pr__nfet_01v8[gm]
let threshold = (1 + rng) / gm - 116
echo "gm_us = $&gm threshold_ohm = $&threshold"

* R_ext under the threshold makes 1/R_ext the higher gm, so cmp must read 0 there, and 1 over it
foreach side -1 1
  setplot op1
  let ohms = threshold * (1 + $side * 0.03)
  echo "side $side rext_ohm $&ohms"
  alter rext resistance = ohms
  tran 2n 4u
  meas tran nb_a find v(nb) at=1.99u
  meas tran nb_b find v(nb) at=3.24u
  meas tran r_a find v(rxi) at=1.99u
  meas tran r_b find v(rxi) at=3.24u
  meas tran decided find v(cmp) at=3.9u
  let dv_nb = (nb_b - nb_a) * 1e3
  let dv_r = (r_a - r_b) * 1e3
  let bit = decided gt vdd / 2
  echo "side $side dv_nb_mv $&dv_nb dv_r_mv $&dv_r cmp $&bit"
end
.endc
.end

Atigm self-trim clock: frequency and supply current with run at 0 and 1, both ranges, codes 0, 16 and 31
* Run from a folder that holds corner.spice (scripts/block.py writes it). The loop is the schematic of
* atigm_open with pd joined to pg, as in atigm, so pg is the running loop's own.
.include corner.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_open.spice
.include ../../../spice/selftrim/atigm_osc.spice
.param rng=0 code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

xopen vdd 0 en rngp t0 t1 t2 t3 t4 0 0 0 iout0 iout1 iout2 iout3 pg pg rb nb enbuf kick_vcp atigm_open
xosc vosc 0 pg run rngp clk atigm_osc
vdd vdd 0 {vdd}
* the clock's own supply, so its current reads apart from the IP's
vosc vosc 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vrng rng_drive 0 {rng*vdd}
rrng rng_drive rngp 1k
vt0 t0_drive 0 {b0*vdd}
rt0 t0_drive t0 1k
vt1 t1_drive 0 {b1*vdd}
rt1 t1_drive t1 1k
vt2 t2_drive 0 {b2*vdd}
rt2 t2_drive t2 1k
vt3 t3_drive 0 {b3*vdd}
rt3 t3_drive t3 1k
vt4 t4_drive 0 {b4*vdd}
rt4 t4_drive t4 1k
* outputs into diode-connected PMOS loads
vload vload 0 {vdd}
xl0 iout0 iout0 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xl1 iout1 iout1 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xl2 iout2 iout2 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xl3 iout3 iout3 vload vload sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* run from a gate of the always-on side with real edges; clk into the sequencer's clock tree
vrun run_drive 0 pwl(0 0 2u 0 2.002u {vdd})
rrun run_drive run 1k
cclk clk 0 20f
.option reltol=1e-4

.control
set num_threads=1
save v(clk) i(vosc) v(pg)
foreach r 0 1
  foreach c 0 16 31
    alterparam rng=$r
    alterparam code=$c
    reset
    tran 2n 10u
    meas tran off_a avg i(vosc) from=1u to=2u
    meas tran on_a avg i(vosc) from=4u to=10u
    meas tran t1 when v(clk)=0.9 rise=3
    meas tran t2 when v(clk)=0.9 rise=13
    let f_mhz = 10 / (t2 - t1) / 1e6
    let off_na = -off_a * 1e9
    let on_ua = -on_a * 1e6
    echo "osc range $r code $c frequency $&f_mhz MHz current run 0 $&off_na nA run 1 $&on_ua uA"
  end
end
.endc
.end

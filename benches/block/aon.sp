Atigm self-trim always-on side: reset, gated lines, code mux and pins over their input states
* Run from a folder that holds corner.spice (scripts/block.py writes it). Every line from the sequencer
* sits at 1 and the trim pins at code 5 in the 100 uS range; the sequencer's code is 26 in the 200 uS range.
.include corner.spice
.include ../../../spice/selftrim/atigm_aon.spice

xaon vdd 0 enbuf kick cal prng p0 p1 p2 p3 p4
+ s1 s1 s1 s1 s1 s1 s1 s1 s0 s1 s0 s1 s1 su s1 s1
+ rst_n run open steer zero strobe chkopen chkshort srng
+ crng c0 c1 c2 c3 c4 done err o0 o1 o2 o3 o4 atigm_aon
vdd vdd 0 {vdd}
venbuf enbuf 0 0
vkick kick 0 0
vcal cal 0 0
vsu su 0 0
vs1 s1 0 {vdd}
vs0 s0 0 0
vprng prng 0 0
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 {vdd}
vp3 p3 0 0
vp4 p4 0 0

.control
set num_threads=1
* enbuf, kick_vcp, cal, usepins
foreach state 0000 1000 1100 1010 1011 1001 0010
  let e = $state / 1000
  let k = floor($state / 100) - 10 * floor($state / 1000)
  let c = floor($state / 10) - 10 * floor($state / 100)
  let u = $state - 10 * floor($state / 10)
  alter venbuf dc = floor(e) * 1.8
  alter vkick dc = k * 1.8
  alter vcal dc = c * 1.8
  alter vsu dc = u * 1.8
  op
  let rst = v(rst_n) gt 0.9
  let lines = (v(run) gt 0.9) + (v(open) gt 0.9) + (v(steer) gt 0.9) + (v(zero) gt 0.9) + (v(strobe) gt 0.9) + (v(chkopen) gt 0.9) + (v(chkshort) gt 0.9) + (v(srng) gt 0.9)
  let code = (v(c0) gt 0.9) + 2 * (v(c1) gt 0.9) + 4 * (v(c2) gt 0.9) + 8 * (v(c3) gt 0.9) + 16 * (v(c4) gt 0.9)
  let pins = (v(o0) gt 0.9) + 2 * (v(o1) gt 0.9) + 4 * (v(o2) gt 0.9) + 8 * (v(o3) gt 0.9) + 16 * (v(o4) gt 0.9)
  let rng = v(crng) gt 0.9
  let flags = (v(done) gt 0.9) + 2 * (v(err) gt 0.9)
  let idd = -i(vdd) * 1e9
  echo "aon enbuf kick cal usepins $state: rst_n $&rst lines high $&lines range $&rng code $&code code pins $&pins done+2err $&flags supply $&idd nA"
end
.endc
.end

Atigm supply ripple on the bias nodes and iout0, 200 uS range, code 16
* Run from a folder that holds corner.spice (scripts/block.py writes it).
.include corner.spice
.include ../../../spice/atigm_core.spice
.include ../../../spice/atigm_casbias.spice
.include ../../../spice/atigm_c1.spice
.include ../../../spice/atigm_sink.spice
.include ../../../spice/atigm.spice
.param en=1 rng=1 code=16 tramp=10u
.include ../../../benches/harness.spice

* iout0 held at 0.9 V
vhold hold 0 0.9
vout0 hold iout0 0

.control
set num_threads=1
op
let iout_dc = i(vout0)
echo "iout0 $&iout_dc"
alter @vdd[acmag] = 1
ac dec 1 1e4 1e8

* each node's ripple against vdd's own, and iout0's change per volt
let ripple = mag(v(vdd))
let iout = mag(i(vout0)) / ripple
let nbo = mag(v(xdut.nbo)) / ripple
let vcs = mag(v(xdut.vcs)) / ripple
let nb = mag(v(xdut.nb)) / ripple
let pg = mag(v(vdd) - v(xdut.pg)) / ripple
let vcp = mag(v(vdd) - v(xdut.vcp)) / ripple
print iout nbo vcs nb pg vcp
.endc
.end

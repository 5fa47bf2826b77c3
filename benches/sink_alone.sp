Atigm sink alone: output current from 0.4 to 1.4 V with its biases held
* nbo and vcs at the 200 uS range's operating point at tt, code 16 (0.6604 V and 0.8822 V, iout0 at
* 22.1 uA): op of the whole IP on the schematic cells with benches/harness.spice and iout0 at 0.9 V
xdut iout nbo vcs 0 atigm_sink
vnbo nbo 0 dc 0.6604
vvcs vcs 0 dc 0.8822
vout iout 0 dc 0.9

.control
set num_threads=1
save i(vout)
dc vout 0.4 1.4 0.01
let iout = -i(vout)
let change = 100 * (vecmax(iout) - vecmin(iout)) / mean(iout)
let low = 1e6 * vecmin(iout)
let high = 1e6 * vecmax(iout)
echo "iout_change_pct = $&change"
echo "iout_min_ua = $&low"
echo "iout_max_ua = $&high"
.endc
.end

Atigm C1 capacitance from pg to vdd at 1 MHz
* pg driven near its running bias, taken from the current into the vdd source so that pg's load to
* the substrate is left out
vpg pg 0 dc {vdd-1} ac 1
vsup vdd 0 dc {vdd}
xc1 pg vdd atigm_c1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = imag(i(vsup))/(2*pi*1e6)*1e12
echo "c_pf = $&c_pf"
.endc
.end

Atigm enable buffer: thresholds and supply current on a slow en ramp
* Run from a folder that holds corner.spice (scripts/block.py writes it). A transient rather than a .dc
* sweep, because the .dc solution jumps between the Schmitt trigger's branches inside its band.
.include corner.spice
.include ../../../spice/atigm_enable.spice
xenable vdd 0 en enb enbuf atigm_enable
vdd vdd 0 {vdd}
ven drive 0 pwl(0 0 100u {vdd} 200u 0)
ren drive en 1k
* the power-down switches and the start-up on enb and enbuf
cenb enb 0 30f
cenbuf enbuf 0 20f
ehalf half 0 vdd 0 0.5

.control
tran 10n 200u
meas tran rising find v(en) when v(enbuf)=v(half) rise=1
meas tran falling find v(en) when v(enbuf)=v(half) fall=1
meas tran peak min i(vdd)
let hysteresis = rising - falling
let peak_ua = -peak * 1e6
echo "thresholds rising $&rising falling $&falling hysteresis $&hysteresis supply peak $&peak_ua uA"
.endc
.end

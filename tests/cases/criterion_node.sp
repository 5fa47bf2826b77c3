Two mirror nodes of known capacitance, each behind a Tian probe, for the compensation criterion
* Each x carries a diode and 1 pF, each y 9 pF, so each node holds 10 pF in all. The loop from
* y back into x passes a pole at 8 MHz (10 kOhm and 2 pF), inside the criterion's band, so the
* loop's own phase would read as capacitance unless it is split out. A 20 pF capacitor behind
* 1 MOhm on y counts only below about 8 kHz.
* R_B is 5 kOhm fed with 20 uA and Cb is 3 pF, so wp2/wz1 = gm 5 kOhm 3 pF / 10 pF:
* 0.3 for the positive loop (diode 200 uS) and 0.6 for the negative one (diode 400 uS).

* positive loop
vip xp yp dc 0 ac 0
iip 0 xp dc 0 ac 0
gdiodep xp 0 xp 0 200u
cxp xp 0 1p
gnbp 0 nbp yp 0 100u
rnbp nbp 0 10k
cnbp nbp 0 2p
gloopp 0 xp nbp 0 100u
cyp yp 0 9p
rslowp yp slowp 1meg
cslowp slowp 0 20p

* negative loop
vin xn yn dc 0 ac 0
iin 0 xn dc 0 ac 0
gdioden xn 0 xn 0 400u
cxn xn 0 1p
gnbn 0 nbn yn 0 100u
rnbn nbn 0 10k
cnbn nbn 0 2p
gloopn xn 0 nbn 0 100u
cyn yn 0 9p
rslown yn slown 1meg
cslown slown 0 20p

* R_B and Cb
irb 0 rb dc 20u
vsense rb rbres dc 0
rrb rbres 0 5k
cb rb 0 3p

.control
set num_threads=1
save v(xp) i(vip) v(xn) i(vin) v(rb) i(vsense)
op
let gm_diode = @gdiodep[gain]
let i_rb = i(vsense)
let c_b = @cb[capacitance]
wrdata criterion_positive_op.txt gm_diode v(rb) i_rb c_b
let gm_diode = @gdioden[gain]
wrdata criterion_negative_op.txt gm_diode v(rb) i_rb c_b

* voltage injection
alter vip acmag=1
alter vin acmag=1
ac dec 20 1 1g
wrdata criterion_positive_v.txt v(xp) i(vip)
wrdata criterion_negative_v.txt v(xn) i(vin)

* current injection
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
ac dec 20 1 1g
wrdata criterion_positive_i.txt v(xp) i(vip)
wrdata criterion_negative_i.txt v(xn) i(vin)
.endc
.end

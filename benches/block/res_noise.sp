Atigm thermal noise of one res_high_po against 4kT/R
* Run from a folder that holds corner.spice (scripts/block.py writes it).
.include corner.spice

* one segment of R_B, as drawn and extracted, and a plain R of the same value
ibias 0 a 1u
xpoly a 0 0 sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
ipoly 0 b 1u
rplain b 0 1k
* the input source that a noise run asks for
vin in 0 dc 0 ac 1
rin in 0 1k

.control
set num_threads=1
op
let ohms = v(a) / 1u
alter rplain resistance = $&ohms
* 4kT/R at 27 C; other corners' temperatures scale it by sqrt(T / 300.15 K)
let kt = 1.380649e-23 * (273.15 + 27)
let expected = sqrt(4 * kt * ohms)
echo "poly_ohms = $&ohms expected_27c = $&expected"

* 10 kHz, the third point
noise v(a) vin dec 2 1e3 1e6
setplot noise1
let poly = onoise_spectrum[2]
let poly_ratio = poly / op1.expected
echo "poly_noise = $&poly ratio = $&poly_ratio"
noise v(b) vin dec 2 1e3 1e6
setplot noise3
let plain = onoise_spectrum[2]
let plain_ratio = plain / op1.expected
let poly_over_plain = noise1.poly / plain
echo "plain_noise = $&plain ratio = $&plain_ratio poly_over_plain = $&poly_over_plain"
.endc
.end

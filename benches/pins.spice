* Atigm pins through 1 kOhm, set by the parameters en, rng and code (trim4 is the MSB)

.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* pins
ven pen 0 dc {en*vdd} pwl(0 0 {tramp} {en*vdd})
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


* test access at vss, as in use
rtst tst 0 1k
rtg tg 0 1k
rtd td 0 1k

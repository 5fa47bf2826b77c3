* R_B trim span with the IP unpowered, the range's unit current forced into rb; the deck that
* includes this places the circuit on rb
.param en=1 rng=0 code=16 tramp=10u iref_force=7u
.include pins.spice

vdd vdd 0 0
iforce 0 rb dc {iref_force}

.control
set num_threads=1

* code 16, each bit alone toggled from it, and both ends
foreach code 16 17 18 20 24 0 31
  alterparam code=$code
  reset
  op
  let rohm = v(rb)/@iforce[dc]
  echo "rspan low $code $&rohm"
end

alterparam rng=1
alterparam iref_force=22u
foreach code 16 17 18 20 24 0 31
  alterparam code=$code
  reset
  op
  let rohm = v(rb)/@iforce[dc]
  echo "rspan high $code $&rohm"
end
.endc

Atigm unit matching: one 15 x 4 um nfet_01v8 against two 7.5 x 4 um fingers, m=2 and nf=2
* Run with scripts/block.py --seeds N, which turns the kit's mismatch on and gives each run its seed.
.include corner.spice
.param iunit=6.875u

* one 15 x 4 device, as the schematic draws M1
i1a 0 g1a {iunit}
x1a g1a g1a 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
i1b 0 g1b {iunit}
x1b g1b g1b 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* two separate 7.5 x 4 fingers, as the layout draws and extraction lists them
i2a 0 g2a {iunit}
x2a1 g2a g2a 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
x2a2 g2a g2a 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
i2b 0 g2b {iunit}
x2b1 g2b g2b 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
x2b2 g2b g2b 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58

* one 7.5 x 4 instance with m=2, whose two copies share one draw
i3a 0 g3a {iunit}
x3a g3a g3a 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=2
i3b 0 g3b {iunit}
x3b g3b g3b 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=2

* one 15 um device of two fingers (nf=2)
i4a 0 g4a {iunit}
x4a g4a g4a 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 nf=2 ad=2.175 as=4.35 pd=15.58 ps=30.58
i4b 0 g4b {iunit}
x4b g4b g4b 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 nf=2 ad=2.175 as=4.35 pd=15.58 ps=30.58

.control
set num_threads=1

* gate-voltage difference of each pair in mV, at the unit current of each range
foreach current 6.875u 22.28u
  alterparam iunit=$current
  reset
  op
  let single = 1000 * (v(g1a) - v(g1b))
  let fingers = 1000 * (v(g2a) - v(g2b))
  let shared = 1000 * (v(g3a) - v(g3b))
  let folded = 1000 * (v(g4a) - v(g4b))
  echo "mismatch single_mv_at_$current $&single"
  echo "mismatch fingers_mv_at_$current $&fingers"
  echo "mismatch m2_mv_at_$current $&shared"
  echo "mismatch nf2_mv_at_$current $&folded"
end
.endc
.end

* Atigm wide-swing cascode bias generator
* Each bias is a self-cascode: a diode copy of the cascode it drives, over a triode device on
* the same gate whose drop sets the drain voltage of the device below that cascode. Every branch
* runs at I_ref/4 at the current densities of the devices it copies.

.subckt atigm_casbias vdd vss enbuf enb pg nb vcn vcp vcs nbo

* power-down: vcp to vdd, vcn, vcs and nbo to vss, so every branch and sink is off
* Each leaks at most 5 pA into its node while running (ff, 85 C), against about 2 uA of branch
* current in the 100 uS range.
* After en starts to fall, vcp comes within 18 mV of vdd in 79 to 198 ns, vcn and nbo within
* 18 mV of vss in 15 to 35 and 29 to 62 ns (benches/block/sleep_nodes.sp, tt, ss, ff and
* ff_rhigh_cold, schematic core).
xmpvcp vcp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnvcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak on purpose: vcs must fall after nbo, slowly, or the sinks' cascodes pull their sources to
* -0.35 V and the outputs keep 50 to 100 nA for microseconds after en falls. At L = 8 vcs drops
* once pg has turned the copy on it off, and the sink sources fall at most to -147 mV
* (ff_rhigh_cold, 100 uS range, same deck).
xmnvcs vcs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cuts the outputs: below 1 % of their on-current 50 to 118 ns after en falls (sleep bench,
* four corners). Weak on purpose: at w=1 l=0.5 nbo fell so fast during a 5 ns en pulse that the
* sinks' middle nodes kicked iout0 40 % high at the enable's last edge (ff, -40 C, schematic
* view), and 5 % at this size.
xmnnbo nbo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcn, drain of M1 and M2
* PMOS copy at I_ref/4: a quarter of MP1
xmpn vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a quarter of M1c, so it runs at the density of M1c
xmnt vcn vcn sn vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* Two of the I_ref/2 triode device in series, so each keeps the geometry and the drop per unit
* current that set M1's margin. One device at w=1 l=4 put M1 7 to 16 mV higher, and one at
* w=2 l=8 5 to 8 mV lower.
xmnb sm vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbb sn vcn sm vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcp, drain of MP1 and MP2
* a quarter of M1, so this branch sinks I_ref/4
xmnp vcp nb vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* a quarter of MP1c, at its density
xmpt vcp vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Two of the I_ref/2 triode device in series, which leaves MP1 51 mV at ss, 1.45 V and MP2c
* 56 mV at ff. One device at w=1.3 l=1 left MP1 36 mV, and at w=1.15 MP1 45 mV and MP2c 43 mV.
xmpb sq vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmpbb sp vcp sq vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* vcs, sink cascode gates
xmps vcs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half a sink cascode unit at a quarter of the sink's current
xmst vcs vcs ss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* two of the I_ref/2 triode device in series: 0.171 V on the sink bottom at ss, code 31 with
* the output at 0.32 V (0.165 V planned)
xmsb sr vcs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsbb ss vcs sr vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nbo, sink bottom gates
* cascoded copy like MP2, so the sinks follow I_ref over supply
xmpo po pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a quarter of MP2c, at its density, so po sits at p2
xmpoc nbo vcp po vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* half a sink unit, cascode on vcs and diode over both, so the sink bottom sees its own drain
* voltage and the sink's two units give four times this branch's current
xmoc nbo vcs so vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob so nbo vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends atigm_casbias

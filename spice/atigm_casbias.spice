* Atigm wide-swing cascode bias generator
* Each bias is a self-cascode: a diode copy of the cascode it drives, over a triode device on
* the same gate whose drop sets the drain voltage of the device below that cascode.

.subckt atigm_casbias vdd vss enbuf enb pg nb vcn vcp vcs nbo

* power-down: vcp to vdd, vcn, vcs and nbo to vss, so every branch and sink is off
* Each leaks at most 5 pA into its node while running (ff, 85 C), against 3.5 uA of unit current.
* vcp reaches vdd in 80 to 160 ns, vcn and nbo reach vss in 11 to 25 ns.
xmpvcp vcp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnvcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak on purpose: vcs must fall after nbo, slowly, or the sinks' cascodes pull their sources to
* -0.35 V and the outputs keep 50 to 100 nA for microseconds after en falls. At L = 8 vcs drops
* once pg has turned the copy on it off, and the sink sources stay above -10 mV.
xmnvcs vcs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cuts the outputs: below 1 % of their on-current 50 to 125 ns after en falls. Weak on purpose:
* at w=1 l=0.5 nbo fell so fast during a 5 ns en pulse that the sinks' middle nodes kicked iout0
* 40 % high at the enable's last edge (ff, -40 C, schematic view), and 5 % at this size.
xmnnbo nbo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcn, drain of M1 and M2
* PMOS copy at I_ref/2: half of MP1
xmpn vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* half of M1c, so it runs at the density of M1c
xmnt vcn vcn sn vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 1.89 um from the tables for 0.209 V at ss (2/(gm/ID) 0.134 V + 75 mV), 2.0 um balances
* M1 at code 16 against M2's cascode at code 31 with low resistors (both about 75 mV at 1.45 V)
xmnb sn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcp, drain of MP1 and MP2
* half of M1, so this branch sinks I_ref/2
xmnp vcp nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* half of MP1c, at its density
xmpt vcp vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
* 2.6 um shares MP2's VSG at ff, 85 C between MP2 and MP2c (both above 50 mV at the codes the
* trim picks) and leaves MP1 and MP2 at 50 mV or more at ss, -40 C and 1.45 V
xmpb sp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* vcs, sink cascode gates
xmps vcs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one sink cascode unit at its own current
xmst vcs vcs ss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 1.47 um for 0.165 V on the sink bottom at ss, code 31
xmsb ss vcs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nbo, sink bottom gates
* cascoded copy like MP2, so the sinks follow I_ref over supply
xmpo po pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* half of MP2c, at its density, so po sits at p2
xmpoc nbo vcp po vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
* one sink unit, cascode on vcs and diode over both, so the sink bottom sees its own drain voltage
xmoc nbo vcs so vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob so nbo vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

.ends atigm_casbias

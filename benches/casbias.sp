Atigm cascode bias generator alone, its supply current over the unit current
.param iref=22.5u

* pg and nb from diodes like the loop's MP1 and M1, each fed the unit current of the 200 uS range
* at tt. The diodes have a supply of their own, so vdd carries the block's branches only.
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
xmp1a pg pg vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1b pg pg vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1c pg pg vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1d pg pg vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ipg pg 0 dc {iref}
xm1a nb nb 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm1b nb nb 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
inb vref nb dc {iref}

* running: enbuf high, enb low
venbuf enbuf 0 dc {vdd}
xdut vdd 0 enbuf 0 pg nb vcn vcp vcs nbo atigm_casbias

* nbo drives the bottom gates of the four sinks; vcn, vcp and vcs drive gates only as well
xgate0 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate1 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate2 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate3 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate4 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate5 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate6 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgate7 0 nbo 0 0 sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

.control
set num_threads=1
op
let ratio = -i(vdd)/@ipg[dc]
let pg_v = v(pg)
let nb_v = v(nb)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vcs_v = v(vcs)
let nbo_v = v(nbo)
let headroom = v(vdd) - v(vcp)
echo "pg_v = $&pg_v"
echo "nb_v = $&nb_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "vcs_v = $&vcs_v"
echo "nbo_v = $&nbo_v"

* The figure is printed only while no bias node sits at its power-down rail, because a block
* that is off draws nothing and would pass.
if (vcn_v > 0.2) & (vcs_v > 0.2) & (nbo_v > 0.2) & (headroom > 0.2)
  echo "idd_over_iref = $&ratio"
else
  echo "casbias: a bias node is at its power-down rail, no figure"
end
.endc
.end

* criterion's flat core with a MOS of three nets on the bench, outside the core
.include criterion_core.spice
xbad vcn pg vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2

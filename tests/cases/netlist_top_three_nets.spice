* The stand-in bench top with a bench MOS of three nets, outside the core
.include gm_top_standin.spice
xbad vdd nb 0 sky130_fd_pr__nfet_01v8 w=1 l=1

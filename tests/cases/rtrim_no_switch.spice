* test case: a trim array whose segment-16 switches are missing
.subckt atigm_rtrim rb vss rng trim0 trim1 trim2 trim3 trim4
xraf0 rb a16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s0 a16 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xrbf0 rb b16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
.ends atigm_rtrim

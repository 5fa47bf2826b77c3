* Atigm self-trim always-on side: the sequencer's reset, the gates on its outputs and the code mux

* Every gate here sits on vdd through power-down, so its leakage counts against iq_off at ff, 85 C.
* Channels are 0.5 um long for that reason; nothing here switches faster than the 4 MHz clock.

.subckt atigm_aon_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atigm_aon_inv

.subckt atigm_aon_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atigm_aon_nand2

.subckt atigm_aon_nand3 vdd vss a b c y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atigm_aon_nand3

* y = a AND rst_n, the gate on one sequencer line
.subckt atigm_aon_gate vdd vss a rst_n y
xnand vdd vss a rst_n yb atigm_aon_nand2
xinv vdd vss yb y atigm_aon_inv
.ends atigm_aon_gate

* y = sel ? a : b, with selb the complement of sel
.subckt atigm_aon_mux vdd vss sel selb a b y
xna vdd vss sel a ya atigm_aon_nand2
xnb vdd vss selb b yb atigm_aon_nand2
xny vdd vss ya yb y atigm_aon_nand2
.ends atigm_aon_mux

* pin driver: about 1 pF of board load in 10 ns
.subckt atigm_aon_out vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends atigm_aon_out

.subckt atigm_aon vdd vss enbuf kick_vcp cal rng trim0 trim1 trim2 trim3 trim4
+ s_run s_open s_steer s_zero s_strobe s_chkopen s_chkshort s_srng s_scode0 s_scode1 s_scode2 s_scode3 s_scode4
+ s_usepins s_done s_err
+ rst_n run open steer zero strobe chkopen chkshort srng
+ crng ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 done err code0 code1 code2 code3 code4

* reset: rst_n = enbuf AND NOT kick_vcp
* kick_vcp and enbuf come from the start-up and enable cells' own l = 1 um gates, so each sees one
* small gate input here and the buffer below drives the fan-out of about 25 gates.
xenbufb vdd vss enbuf enbufb atigm_aon_inv
xmr1 rst_raw enbufb r1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr2 r1 kick_vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr3 rst_raw enbufb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 rst_raw kick_vcp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb vdd vss rst_raw rstb atigm_aon_inv
* drives about 30 fF of gates in a few ns
xmrp rst_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn rst_n rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lines into the search block
xgrun vdd vss s_run rst_n run atigm_aon_gate
xgopen vdd vss s_open rst_n open atigm_aon_gate
xgsteer vdd vss s_steer rst_n steer atigm_aon_gate
xgzero vdd vss s_zero rst_n zero atigm_aon_gate
xgstrobe vdd vss s_strobe rst_n strobe atigm_aon_gate
xgchkopen vdd vss s_chkopen rst_n chkopen atigm_aon_gate
xgchkshort vdd vss s_chkshort rst_n chkshort atigm_aon_gate

* lines into the chord sources, the mux and the pins
xgsrng vdd vss s_srng rst_n srng atigm_aon_gate
xgscode0 vdd vss s_scode0 rst_n g_scode0 atigm_aon_gate
xgscode1 vdd vss s_scode1 rst_n g_scode1 atigm_aon_gate
xgscode2 vdd vss s_scode2 rst_n g_scode2 atigm_aon_gate
xgscode3 vdd vss s_scode3 rst_n g_scode3 atigm_aon_gate
xgscode4 vdd vss s_scode4 rst_n g_scode4 atigm_aon_gate
xgusepins vdd vss s_usepins rst_n g_usepins atigm_aon_gate
xgdone vdd vss s_done rst_n g_done atigm_aon_gate
xgerr vdd vss s_err rst_n g_err atigm_aon_gate

* select the sequencer's code: cal AND rst_n AND NOT usepins
xusepinsb vdd vss g_usepins usepinsb atigm_aon_inv
xsel vdd vss cal rst_n usepinsb selb atigm_aon_nand3
xselinv vdd vss selb sel atigm_aon_inv

* code mux into atigm_open
xmrng vdd vss sel selb srng rng crng atigm_aon_mux
xmtrim0 vdd vss sel selb g_scode0 trim0 ctrim0 atigm_aon_mux
xmtrim1 vdd vss sel selb g_scode1 trim1 ctrim1 atigm_aon_mux
xmtrim2 vdd vss sel selb g_scode2 trim2 ctrim2 atigm_aon_mux
xmtrim3 vdd vss sel selb g_scode3 trim3 ctrim3 atigm_aon_mux
xmtrim4 vdd vss sel selb g_scode4 trim4 ctrim4 atigm_aon_mux

* pins: done, err and the code in use, each 0 in reset
xcode0 vdd vss ctrim0 rst_n codeb0 atigm_aon_nand2
xcode1 vdd vss ctrim1 rst_n codeb1 atigm_aon_nand2
xcode2 vdd vss ctrim2 rst_n codeb2 atigm_aon_nand2
xcode3 vdd vss ctrim3 rst_n codeb3 atigm_aon_nand2
xcode4 vdd vss ctrim4 rst_n codeb4 atigm_aon_nand2
xdoneb vdd vss g_done doneb atigm_aon_inv
xerrb vdd vss g_err errb atigm_aon_inv
xodone vdd vss doneb done atigm_aon_out
xoerr vdd vss errb err atigm_aon_out
xocode0 vdd vss codeb0 code0 atigm_aon_out
xocode1 vdd vss codeb1 code1 atigm_aon_out
xocode2 vdd vss codeb2 code2 atigm_aon_out
xocode3 vdd vss codeb3 code3 atigm_aon_out
xocode4 vdd vss codeb4 code4 atigm_aon_out

.ends atigm_aon

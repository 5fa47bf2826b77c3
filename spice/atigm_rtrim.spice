* R_B trim array, typed out by scripts/rtrim.py; do not edit
* unit 167.9 ohm (A) and 137.9 ohm (B) at tt, code 16 of A 9319 ohm,
* LSB 1.80 % of code 16, switch 1317 ohm um at ss 85 C 1.62 V

.subckt atigm_rtrim rb vss rng trim0 trim1 trim2 trim3 trim4
* string A, fixed part
xraf0 rb af1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf1 af1 af2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf2 af2 af3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf3 af3 af4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf4 af4 af5 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf5 af5 af6 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf6 af6 af7 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf7 af7 af8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf8 af8 af9 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf9 af9 af10 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf10 af10 af11 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf11 af11 af12 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf12 af12 af13 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf13 af13 af14 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf14 af14 af15 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf15 af15 af16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf16 af16 af17 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf17 af17 af18 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf18 af18 af19 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf19 af19 af20 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf20 af20 af21 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf21 af21 af22 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf22 af22 af23 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf23 af23 af24 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf24 af24 af25 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf25 af25 af26 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf26 af26 af27 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf27 af27 af28 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf28 af28 af29 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf29 af29 af30 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf30 af30 af31 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf31 af31 af32 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf32 af32 af33 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf33 af33 af34 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf34 af34 af35 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf35 af35 af36 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf36 af36 af37 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf37 af37 af38 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf38 af38 af39 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xraf39 af39 a16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
* segment 16, switch on trim4
xra16_0 a16 a16_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_1 a16_1 a16_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_2 a16_2 a16_3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_3 a16_3 a16_4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_4 a16_4 a16_5 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_5 a16_5 a16_6 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_6 a16_6 a16_7 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_7 a16_7 a16_8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_8 a16_8 a16_9 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_9 a16_9 a16_10 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_10 a16_10 a16_11 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_11 a16_11 a16_12 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_12 a16_12 a16_13 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_13 a16_13 a16_14 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_14 a16_14 a16_15 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16_15 a16_15 a16_16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s0 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s1 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s2 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s3 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s4 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s5 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s6 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s7 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s8 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra16s9 a16_16 a8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xsa16 a16 trim4 a8 vss sky130_fd_pr__nfet_01v8 w=78.40 l=0.15 ad=22.736 as=22.736 pd=157.38 ps=157.38
* segment 8, switch on trim3
xra8_0 a8 a8_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_1 a8_1 a8_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_2 a8_2 a8_3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_3 a8_3 a8_4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_4 a8_4 a8_5 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_5 a8_5 a8_6 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_6 a8_6 a8_7 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8_7 a8_7 a8_8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s0 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s1 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s2 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s3 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s4 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s5 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s6 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s7 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s8 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra8s9 a8_8 a4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xsa8 a8 trim3 a4 vss sky130_fd_pr__nfet_01v8 w=78.40 l=0.15 ad=22.736 as=22.736 pd=157.38 ps=157.38
* segment 4, switch on trim2
xra4_0 a4 a4_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4_1 a4_1 a4_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4_2 a4_2 a4_3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4_3 a4_3 a4_4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s0 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s1 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s2 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s3 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s4 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s5 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s6 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s7 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s8 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra4s9 a4_4 a2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xsa4 a4 trim2 a2 vss sky130_fd_pr__nfet_01v8 w=78.40 l=0.15 ad=22.736 as=22.736 pd=157.38 ps=157.38
* segment 2, switch on trim1
xra2_0 a2 a2_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2_1 a2_1 a2_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s0 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s1 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s2 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s3 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s4 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s5 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s6 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s7 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s8 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra2s9 a2_2 a1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xsa2 a2 trim1 a1 vss sky130_fd_pr__nfet_01v8 w=78.40 l=0.15 ad=22.736 as=22.736 pd=157.38 ps=157.38
* segment 1, switch on trim0
xra1_0 a1 a1_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s0 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s1 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s2 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s3 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s4 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s5 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s6 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s7 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s8 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xra1s9 a1_1 vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.68
xsa1 a1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=78.40 l=0.15 ad=22.736 as=22.736 pd=157.38 ps=157.38

* string B joins in the 200 uS range through its own switch on rng
* string B, fixed part
xrbf0 rb bf1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf1 bf1 bf2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf2 bf2 bf3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf3 bf3 bf4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf4 bf4 bf5 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf5 bf5 bf6 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf6 bf6 bf7 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf7 bf7 bf8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf8 bf8 bf9 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf9 bf9 bf10 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf10 bf10 bf11 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf11 bf11 bf12 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf12 bf12 bf13 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf13 bf13 bf14 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf14 bf14 bf15 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf15 bf15 bf16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf16 bf16 bf17 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf17 bf17 bf18 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf18 bf18 bf19 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf19 bf19 bf20 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf20 bf20 bf21 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf21 bf21 bf22 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf22 bf22 bf23 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf23 bf23 bf24 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf24 bf24 bf25 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf25 bf25 bf26 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf26 bf26 bf27 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf27 bf27 bf28 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf28 bf28 bf29 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf29 bf29 bf30 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf30 bf30 bf31 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf31 bf31 bf32 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf32 bf32 bf33 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf33 bf33 bf34 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf34 bf34 bf35 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf35 bf35 bf36 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf36 bf36 bf37 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf37 bf37 bf38 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf38 bf38 bf39 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrbf39 bf39 b16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
* segment 16, switch on trim4
xrb16_0 b16 b16_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_1 b16_1 b16_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_2 b16_2 b16_3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_3 b16_3 b16_4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_4 b16_4 b16_5 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_5 b16_5 b16_6 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_6 b16_6 b16_7 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_7 b16_7 b16_8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_8 b16_8 b16_9 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_9 b16_9 b16_10 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_10 b16_10 b16_11 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_11 b16_11 b16_12 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_12 b16_12 b16_13 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_13 b16_13 b16_14 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_14 b16_14 b16_15 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16_15 b16_15 b16_16 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s0 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s1 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s2 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s3 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s4 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s5 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s6 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s7 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s8 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb16s9 b16_16 b8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xsb16 b16 trim4 b8 vss sky130_fd_pr__nfet_01v8 w=95.52 l=0.15 ad=27.701 as=27.701 pd=191.62 ps=191.62
* segment 8, switch on trim3
xrb8_0 b8 b8_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_1 b8_1 b8_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_2 b8_2 b8_3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_3 b8_3 b8_4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_4 b8_4 b8_5 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_5 b8_5 b8_6 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_6 b8_6 b8_7 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8_7 b8_7 b8_8 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s0 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s1 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s2 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s3 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s4 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s5 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s6 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s7 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s8 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb8s9 b8_8 b4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xsb8 b8 trim3 b4 vss sky130_fd_pr__nfet_01v8 w=95.52 l=0.15 ad=27.701 as=27.701 pd=191.62 ps=191.62
* segment 4, switch on trim2
xrb4_0 b4 b4_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4_1 b4_1 b4_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4_2 b4_2 b4_3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4_3 b4_3 b4_4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s0 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s1 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s2 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s3 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s4 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s5 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s6 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s7 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s8 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb4s9 b4_4 b2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xsb4 b4 trim2 b2 vss sky130_fd_pr__nfet_01v8 w=95.52 l=0.15 ad=27.701 as=27.701 pd=191.62 ps=191.62
* segment 2, switch on trim1
xrb2_0 b2 b2_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2_1 b2_1 b2_2 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s0 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s1 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s2 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s3 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s4 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s5 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s6 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s7 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s8 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb2s9 b2_2 b1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xsb2 b2 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=95.52 l=0.15 ad=27.701 as=27.701 pd=191.62 ps=191.62
* segment 1, switch on trim0
xrb1_0 b1 b1_1 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s0 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s1 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s2 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s3 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s4 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s5 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s6 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s7 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s8 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xrb1s9 b1_1 bbot vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=1.15
xsb1 b1 trim0 bbot vss sky130_fd_pr__nfet_01v8 w=95.52 l=0.15 ad=27.701 as=27.701 pd=191.62 ps=191.62
xsrng bbot rng vss vss sky130_fd_pr__nfet_01v8 w=95.52 l=0.15 ad=27.701 as=27.701 pd=191.62 ps=191.62
.ends atigm_rtrim

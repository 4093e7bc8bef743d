* dac_core in Magic's extracted form, thermometer leg 1 only, written by hand
.subckt dac_core vdd vss vref vret sum out sum_t1 ret_t1 trim1_0 trim1_1 trim1_2
+ trim1_3
X0 t1_mid t1_top vss sky130_fd_pr__res_high_po_1p41 l=172.5
X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=172.5
X2 t1_mid t1_foot vss sky130_fd_pr__res_high_po_1p41 l=172.5
X3 t1_top vref vss sky130_fd_pr__res_high_po_1p41 l=18.98
X4 vref trim1_0 t1_s0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X5 t1_top t1_s0 vss sky130_fd_pr__res_high_po_0p35 l=264.37
X6 t1_s1 t1_top vss sky130_fd_pr__res_high_po_0p35 l=131.7
X7 vref trim1_1 t1_s1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.29 ps=3.16 w=1 l=0.5
X8 t1_s2 t1_top vss sky130_fd_pr__res_high_po_0p35 l=65.37
X9 vref trim1_2 t1_s2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=3.16 as=0.435 ps=4.74 w=2 l=0.5
X10 t1_top t1_s3 vss sky130_fd_pr__res_high_po_0p35 l=32.2
X11 vref trim1_3 t1_s3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=6.32 as=0.725 ps=7.9 w=4 l=0.5
X12 sum sum_t1 t1_foot vret sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=12.64 as=1.305 ps=14.22 w=8 l=0.5
X13 vret ret_t1 t1_foot vret sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=12.64 as=1.305 ps=14.22 w=8 l=0.5
X14 a_n1391_212# a_n1391_212# vss sky130_fd_pr__res_high_po_1p41 l=172.5
X15 t1_top t1_top vss sky130_fd_pr__res_high_po_1p41 l=172.5
Cw0 t1_top vss 1.3021e-14
Cw1 t1_mid vss 1.2987e-14 $ **FLOATING
Cw2 sum t1_foot 3.4512e-16
Cw3 t1_mid t1_top 2.1e-16
.ends dac_core

* Two-stage Miller op-amp with a cascoded PMOS input pair

.subckt opamp vdd vss inp inn out ibias

* bias from the 10 uA input
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_sink pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS unit 20/2, low vdsat for the tail
xbias_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate bias, one unit into 80k of poly
* cbias must sit near 0.8 V, in the middle of the window that keeps both the pair
* and the cascodes out of triode.
xcasc_source cbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcasc_res1 cbias cbias_mid vss sky130_fd_pr__res_high_po_1p41 l=172.2
xcasc_res2 cbias_mid vss vss sky130_fd_pr__res_high_po_1p41 l=172.2

* tail, four units
xtail tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* input pair, 1000 um2 each for offset
* The n-well sits on tail, so the body effect does not eat the tail headroom at
* ss_cold and 3.0 V.
xin_n drain_n inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2.5 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
xin_p drain_p inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2.5 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22

* cascodes, in the pair's well
xcas_n mirror cbias drain_n tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcas_p first cbias drain_p tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74

* mirror loads, strong inversion for low gm
* Longer loads would match better, but they pull the mirror pole down toward the
* crossover.
xload_d mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xload_o first mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* output stage, 18 source units for the ladder at full scale
* xdrive is kept narrow so that the first-stage output sits high enough for xload_o
* at ff_hot.
xdrive out first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
xsource out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=360 l=2 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8

* Miller compensation, six 30 x 30 um MIM cells and a nulling resistor
xrz first zero vss sky130_fd_pr__res_high_po_1p41 l=12
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Starting guesses from the tt operating point at vcm = 1.4 V. Without them every
* operating point of the closed loop needs gmin stepping. They change no solution
* (doc/notes/opamp-operating-point.md).
.nodeset v(pbias)=2.07 v(cbias)=0.85 v(cbias_mid)=0.42 v(tail)=2.46
.nodeset v(drain_n)=2.05 v(drain_p)=2.05 v(mirror)=1.16 v(first)=1.04 v(zero)=1.04

.ends opamp

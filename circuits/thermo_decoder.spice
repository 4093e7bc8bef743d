* Thermometer decoder and make-before-break switch drivers

* input buffer
* We set Wp/Wn = 3.5 to keep the threshold near vdd/2 at every corner. Any offset
* turns the 5 ns pin edges into skew between rising and falling code bits.
.subckt thermo_decoder_input a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* rail inverter
* A weak pull-up (Wp/Wn = 1.5) makes a rising rail lag a falling one. It offsets the level
* shifters, which pass a rising bit about 0.3 ns early at ff_hot and so let legs 5 and 7 see
* code 7 at 511 to 512 (doc/notes/steps-carry-glitch.md).
.subckt thermo_decoder_rail a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Decode stage. Every gate here has l=2 so that it swallows the runt pulses
* left by skewed code bits at multi-bit steps (3 to 4 passes 7 or 0 for a few
* hundred ps). Binary bits pass the same stage so that all switches move together.

.subckt thermo_decoder_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* y = !(a b)
.subckt thermo_decoder_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb x b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* y = !(a b c)
.subckt thermo_decoder_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a x1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb x1 b x2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc x2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* y = !(a + b)
.subckt thermo_decoder_nor2 a b y vdd vss
xpa y a x vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb x b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* y = !(a + b + c)
.subckt thermo_decoder_nor3 a b c y vdd vss
xpa y a x1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb x1 b x2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpc x2 c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* y = !(a + b c)
.subckt thermo_decoder_aoi21 a b c y vdd vss
xpa y a x vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb x b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc x c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b z vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc z c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* y = !(a (b + c))
.subckt thermo_decoder_oai21 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b x vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc x c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a z vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb z b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc z c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* switch pair driver
* Each output is a NAND whose second input is the other output, so an output
* can only fall once its partner has risen past the NAND threshold. Strong
* pull-ups and long series pull-downs then keep the crossing near vdd.
.subckt thermo_decoder_driver on_n sum ret vdd vgate vss
xinv_p on on_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_n on on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The sum side's pull-up from on_n is half the others, so that its turn-on lags and a short
* runt on on_n cannot lift sum.
xsum_pa sum on_n vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsum_pb sum ret vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsum_na sum ret sum_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum_nb sum_x on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xret_pa ret on vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xret_pb ret sum vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xret_na ret sum ret_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xret_nb ret_x on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt thermo_decoder vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sum_t1 sum_t2 sum_t3 sum_t4 sum_t5 sum_t6 sum_t7 ret_t1 ret_t2 ret_t3 ret_t4 ret_t5 ret_t6 ret_t7
+ sum_b0 sum_b1 sum_b2 sum_b3 sum_b4 sum_b5 sum_b6 ret_b0 ret_b1 ret_b2 ret_b3 ret_b4 ret_b5 ret_b6 vgate

* gate rail
* The drivers' high level and the core's always-on gates come from vdd through this RC, because
* every switch that conducts couples its gate into the summing node. 132 kOhm into 20 pF puts
* the corner near 60 kHz, 24 dB down at 1 MHz, and holds the droop to about 3 % of vdd when
* every pair switches at once (about 1.6 pC at tt). The pull-ups' n-wells sit on the rail too,
* since a drain junction to vdd would couple ripple into the gates.
xgate_resistor vdd vgate vss sky130_fd_pr__res_high_po_0p35 l=131.7
xgate_capacitor vgate vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* input buffers
xin9 code9 code9_n vdd vss thermo_decoder_input
xin8 code8 code8_n vdd vss thermo_decoder_input
xin7 code7 code7_n vdd vss thermo_decoder_input
xin6 code6 code6_n vdd vss thermo_decoder_input
xin5 code5 code5_n vdd vss thermo_decoder_input
xin4 code4 code4_n vdd vss thermo_decoder_input
xin3 code3 code3_n vdd vss thermo_decoder_input
xin2 code2 code2_n vdd vss thermo_decoder_input
xin1 code1 code1_n vdd vss thermo_decoder_input
xin0 code0 code0_n vdd vss thermo_decoder_input

* rails
xrail9 code9_n c9 vdd vss thermo_decoder_rail
xrail8 code8_n c8 vdd vss thermo_decoder_rail
xrail7 code7_n c7 vdd vss thermo_decoder_rail
xrail6 code6_n c6 vdd vss thermo_decoder_rail
xrail5 code5_n c5 vdd vss thermo_decoder_rail
xrail4 code4_n c4 vdd vss thermo_decoder_rail
xrail3 code3_n c3 vdd vss thermo_decoder_rail
xrail2 code2_n c2 vdd vss thermo_decoder_rail
xrail1 code1_n c1 vdd vss thermo_decoder_rail
xrail0 code0_n c0 vdd vss thermo_decoder_rail

* leg K is on when code[9:7] >= K
xdec_t1 c9 c8 c7 on_t1_n vdd vss thermo_decoder_nor3
xdec_t2 c9 c8 on_t2_n vdd vss thermo_decoder_nor2
xdec_t3 c9 c8 c7 on_t3_n vdd vss thermo_decoder_aoi21
xdec_t4 c9 on_t4_n vdd vss thermo_decoder_inverter
xdec_t5 c9 c8 c7 on_t5_n vdd vss thermo_decoder_oai21
xdec_t6 c9 c8 on_t6_n vdd vss thermo_decoder_nand2
xdec_t7 c9 c8 c7 on_t7_n vdd vss thermo_decoder_nand3

* binary bits
xdec_b6 c6 on_b6_n vdd vss thermo_decoder_inverter
xdec_b5 c5 on_b5_n vdd vss thermo_decoder_inverter
xdec_b4 c4 on_b4_n vdd vss thermo_decoder_inverter
xdec_b3 c3 on_b3_n vdd vss thermo_decoder_inverter
xdec_b2 c2 on_b2_n vdd vss thermo_decoder_inverter
xdec_b1 c1 on_b1_n vdd vss thermo_decoder_inverter
xdec_b0 c0 on_b0_n vdd vss thermo_decoder_inverter

* thermometer drivers
xdrv_t1 on_t1_n sum_t1 ret_t1 vdd vgate vss thermo_decoder_driver
xdrv_t2 on_t2_n sum_t2 ret_t2 vdd vgate vss thermo_decoder_driver
xdrv_t3 on_t3_n sum_t3 ret_t3 vdd vgate vss thermo_decoder_driver
xdrv_t4 on_t4_n sum_t4 ret_t4 vdd vgate vss thermo_decoder_driver
xdrv_t5 on_t5_n sum_t5 ret_t5 vdd vgate vss thermo_decoder_driver
xdrv_t6 on_t6_n sum_t6 ret_t6 vdd vgate vss thermo_decoder_driver
xdrv_t7 on_t7_n sum_t7 ret_t7 vdd vgate vss thermo_decoder_driver

* binary drivers
xdrv_b6 on_b6_n sum_b6 ret_b6 vdd vgate vss thermo_decoder_driver
xdrv_b5 on_b5_n sum_b5 ret_b5 vdd vgate vss thermo_decoder_driver
xdrv_b4 on_b4_n sum_b4 ret_b4 vdd vgate vss thermo_decoder_driver
xdrv_b3 on_b3_n sum_b3 ret_b3 vdd vgate vss thermo_decoder_driver
xdrv_b2 on_b2_n sum_b2 ret_b2 vdd vgate vss thermo_decoder_driver
xdrv_b1 on_b1_n sum_b1 ret_b1 vdd vgate vss thermo_decoder_driver
xdrv_b0 on_b0_n sum_b0 ret_b0 vdd vgate vss thermo_decoder_driver
.ends

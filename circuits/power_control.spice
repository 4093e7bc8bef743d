* Power-down control: pd pin, dvdd-present term, power-on hold and the switches they sequence

.subckt power_control vdd vss dvdd pd vgate vret vref vref_ladder vcm out force force_n cut cut_n

* pd pull-up, five 0.42/20 PMOS in series
* About 0.3 uA into a driver that holds pd low (0.5 uA at ff, -40 C, 3.6 V).
xpd_pull1 pd vss pd_pull_m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_pull2 pd_pull_m1 vss pd_pull_m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_pull3 pd_pull_m2 vss pd_pull_m3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_pull4 pd_pull_m3 vss pd_pull_m4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_pull5 pd_pull_m4 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A few pF from vdd lift an undriven pd with a fast vdd ramp, which the pull-up alone cannot
* follow against the pin's own capacitance. A driver holding pd low overrides it at once.
xpd_lift pd vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xpd_buffer pd pd_n vdd vss power_control_schmitt

* dvdd-present term
* A long NMOS against a long PMOS load puts the switching point near dvdd 1.1 V. The load's
* gate is on dvdd too, so it draws a few tens of nA with dvdd up and nothing with it down.
xsense_n sense dvdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p1 sense dvdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xabsent sense present vdd vss power_control_schmitt

* rail hold
* A unit ladder switch in the vret p-well, fed about 100 nA, conducts once the rail less vret
* passes a unit's threshold. The return switches then carry their legs with the feet
* within about 0.2 V of vret. Every weak node of the block sits where normal operation wants
* it when pulled to vss, so the operating point's gmin steps cross no threshold.
* The switch's gate takes a copy of the gate rail, 330 kOhm into 8 pF from vdd with the rail's
* 2.6 us time constant, not the rail itself. The rail carries the drivers, so the hold on it
* closed a loop through the whole DAC that the operating point at each new code could not
* solve without gmin steps.
xrail_copy_r1 vdd rail_copy_mid vss sky130_fd_pr__res_high_po_0p35 l=165
xrail_copy_r2 rail_copy_mid rail_copy vss sky130_fd_pr__res_high_po_0p35 l=165
xrail_copy_c rail_copy vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xreplica replica rail_copy vret vret sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_p1 replica vret replica_p_m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_p2 replica_p_m1 vret replica_p_m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_p3 replica_p_m2 vret vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The replica's drain swings between vret and vdd, never to vss, so it drives a PMOS over a
* long NMOS sink on the same gate, which is weak while the PMOS conducts.
xlevel_p level replica vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel_n1 level replica level_n_m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_n2 level_n_m1 replica level_n_m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_n3 level_n_m2 replica level_n_m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_n4 level_n_m3 replica level_n_m4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_n5 level_n_m4 replica level_n_m5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_n6 level_n_m5 replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold level hold vdd vss power_control_schmitt
xrail_ok hold rail_ok vdd vss power_control_inverter

* run = pd low, dvdd present and rail up
xrun pd_n present rail_ok run vdd vss power_control_and3
xoff run off vdd vss power_control_inverter

* entry delay
* Off waits about 2 us, for out to settle at code 0, before the bias is cut, out parked and the
* series switch opened. run charges the node at once through the PMOS, so the wake-up does
* not wait.
xlate_r1 run late_a vss sky130_fd_pr__res_high_po_0p35 l=250
xlate_r2 late_a late_b vss sky130_fd_pr__res_high_po_0p35 l=250
xlate_r3 late_b late_c vss sky130_fd_pr__res_high_po_0p35 l=250
xlate_r4 late_c late_rc vss sky130_fd_pr__res_high_po_0p35 l=250
xlate_c late_rc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xlate_fill late_rc off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate late_rc cut vdd vss power_control_schmitt
xbias_on cut bias_on vdd vss power_control_inverter
xcut_n cut cut_n vdd vss power_control_inverter
xconnect cut connect vdd vss power_control_driver

* ready, at least 1 us after the bias returns
* 1 MOhm into 2 pF from cut, filled within about 15 ns whenever the bias is cut.
xready_r1 cut ready_a vss sky130_fd_pr__res_high_po_0p35 l=250
xready_r2 ready_a ready_b vss sky130_fd_pr__res_high_po_0p35 l=250
xready_r3 ready_b ready_c vss sky130_fd_pr__res_high_po_0p35 l=250
xready_r4 ready_c wait_rc vss sky130_fd_pr__res_high_po_0p35 l=250
xready_c wait_rc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xready_fill wait_rc cut_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xready wait_rc ready vdd vss power_control_schmitt
xpark ready park vdd vss power_control_inverter

* release, about 100 ns after the unpark
* ready itself takes part too, since ready_late still lags it when a short cut empties it.
xready_late_r park late_park_rc vss sky130_fd_pr__res_high_po_0p35 l=100
xready_late_c late_park_rc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xready_late late_park_rc ready_late vdd vss power_control_schmitt
xrelease run bias_on ready ready_late force vdd vss power_control_nand4
xforce_n force force_n vdd vss power_control_driver

* vref series switch
* About 3 Ohm at tt and 5 Ohm at ss, 125 C, 3.0 V. Its gate comes from vdd, not from vgate,
* whose 20 pF its 0.9 pF would pull down at each wake-up.
xseries1 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries2 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries3 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries4 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries5 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries6 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries7 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xseries8 vref connect vref_ladder vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* park switch, about 0.3 kOhm at 3.0 V, so the output stage cannot pull out far while it wakes
xpark_switch out park vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends power_control

* Schmitt trigger, inverting
.subckt power_control_schmitt a y vdd vss
xp1 p_mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y a p_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 p_mid y vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 n_mid a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y a n_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 n_mid y vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends power_control_schmitt

.subckt power_control_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends power_control_inverter

* driver for the series switch's gate and the shifters' force_n
.subckt power_control_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends power_control_driver




.subckt power_control_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd y d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a n_a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb n_a b n_b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc n_b c n_c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd n_c d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends power_control_nand4

.subckt power_control_and3 a b c y vdd vss
xpa y_n a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y_n b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y_n c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y_n a n_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb n_a b n_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc n_b c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xout y_n y vdd vss power_control_inverter
.ends power_control_and3

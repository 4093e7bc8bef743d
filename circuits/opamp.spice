* Two-stage Miller op-amp with a cascoded PMOS input pair and a resistor-ratio offset trim

.subckt opamp vdd vss inp inn out ibias vret vref cut cut_n
+ offset5 offset4 offset3 offset2 offset1 offset0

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

* offset trim pair, an eighth of the input pair on an eighth of the tail
* Same current density as the input pair, so the ratio of their gm, and with it the
* correction per code, holds over temperature.
xtrim_tail trim_tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtrim_n drain_n tap_fine trim_tail trim_tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2.5 nf=2 ad=7.25 as=14.5 pd=51.16 ps=102.32
xtrim_p drain_p tap_coarse trim_tail trim_tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2.5 nf=2 ad=7.25 as=14.5 pd=51.16 ps=102.32

* cascodes, in the pair's well
xcas_n cascode_gate cbias drain_n tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcas_p first cbias drain_p tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74

* wide-swing cascode mirror
* The diode side's 20 uA through xmirror_bias lifts the cascode gates about 0.4 V
* above the load gates, which holds both loads out of triode at equal drains.
xmirror_bias cascode_gate mirror vss sky130_fd_pr__res_high_po_1p41 l=86
xncas_d mirror cascode_gate mirror_low vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xncas_o first cascode_gate first_low vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xload_d mirror_low mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xload_o first_low mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* output stage, 18 source units for the ladder at full scale
* xdrive is kept narrow so that the first-stage output sits high enough for the
* cascode mirror at ff_hot.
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

* offset trim string, vret to vref, about 1 uA
* 56 equal units of about 0.9 mV each, wide so that the head resistance, which has no temperature
* coefficient, is a small part of each. Tap k sits k units below vret.
xstring_unit1 vret tap1 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit2 tap1 tap2 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit3 tap2 tap3 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit4 tap3 tap4 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit5 tap4 tap5 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit6 tap5 tap6 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit7 tap6 tap7 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit8 tap7 tap8 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit9 tap8 tap9 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit10 tap9 tap10 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit11 tap10 tap11 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit12 tap11 tap12 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit13 tap12 tap13 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit14 tap13 tap14 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit15 tap14 tap15 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit16 tap15 tap16 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit17 tap16 tap17 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit18 tap17 tap18 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit19 tap18 tap19 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit20 tap19 tap20 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit21 tap20 tap21 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit22 tap21 tap22 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit23 tap22 tap23 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit24 tap23 tap24 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit25 tap24 tap25 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit26 tap25 tap26 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit27 tap26 tap27 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit28 tap27 tap28 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit29 tap28 tap29 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit30 tap29 tap30 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit31 tap30 tap31 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit32 tap31 tap32 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit33 tap32 tap33 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit34 tap33 tap34 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit35 tap34 tap35 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit36 tap35 tap36 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit37 tap36 tap37 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit38 tap37 tap38 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit39 tap38 tap39 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit40 tap39 tap40 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit41 tap40 tap41 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit42 tap41 tap42 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit43 tap42 tap43 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit44 tap43 tap44 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit45 tap44 tap45 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit46 tap45 tap46 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit47 tap46 tap47 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit48 tap47 tap48 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit49 tap48 tap49 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit50 tap49 tap50 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit51 tap50 tap51 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit52 tap51 tap52 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit53 tap52 tap53 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit54 tap53 tap54 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit55 tap54 tap55 vss sky130_fd_pr__res_high_po_2p85 l=6.5
xstring_unit56 tap55 tap56 vss sky130_fd_pr__res_high_po_2p85 l=6.5
* the string's current setter, four 0p35 units
xstring_foot1 tap56 foot1 vss sky130_fd_pr__res_high_po_0p35 l=236
xstring_foot2 foot1 foot2 vss sky130_fd_pr__res_high_po_0p35 l=236
xstring_foot3 foot2 foot3 vss sky130_fd_pr__res_high_po_0p35 l=236
xstring_foot4 foot3 vref vss sky130_fd_pr__res_high_po_0p35 l=236

* offset code complements
xinvert5 offset5_n offset5 vdd vss opamp_inverter
xinvert4 offset4_n offset4 vdd vss opamp_inverter
xinvert3 offset3_n offset3 vdd vss opamp_inverter
xinvert2 offset2_n offset2 vdd vss opamp_inverter
xinvert1 offset1_n offset1 vdd vss opamp_inverter
xinvert0 offset0_n offset0 vdd vss opamp_inverter

* fine tap, units 24 to 31 by offset[2:0]
xfine_0a fine_0a tap24 offset0 vret opamp_switch
xfine_0b fine_0a tap25 offset0_n vret opamp_switch
xfine_0c fine_0c tap26 offset0 vret opamp_switch
xfine_0d fine_0c tap27 offset0_n vret opamp_switch
xfine_0e fine_0e tap28 offset0 vret opamp_switch
xfine_0f fine_0e tap29 offset0_n vret opamp_switch
xfine_0g fine_0g tap30 offset0 vret opamp_switch
xfine_0h fine_0g tap31 offset0_n vret opamp_switch
xfine_1a fine_1a fine_0a offset1 vret opamp_switch
xfine_1b fine_1a fine_0c offset1_n vret opamp_switch
xfine_1c fine_1c fine_0e offset1 vret opamp_switch
xfine_1d fine_1c fine_0g offset1_n vret opamp_switch
xfine_2a tap_fine fine_1a offset2 vret opamp_switch
xfine_2b tap_fine fine_1c offset2_n vret opamp_switch

* coarse tap, units 56 down to 0 by offset[5:3]
xcoarse_3a coarse_3a tap56 offset3 vret opamp_switch
xcoarse_3b coarse_3a tap48 offset3_n vret opamp_switch
xcoarse_3c coarse_3c tap40 offset3 vret opamp_switch
xcoarse_3d coarse_3c tap32 offset3_n vret opamp_switch
xcoarse_3e coarse_3e tap24 offset3 vret opamp_switch
xcoarse_3f coarse_3e tap16 offset3_n vret opamp_switch
xcoarse_3g coarse_3g tap8 offset3 vret opamp_switch
xcoarse_3h coarse_3g vret offset3_n vret opamp_switch
xcoarse_4a coarse_4a coarse_3a offset4 vret opamp_switch
xcoarse_4b coarse_4a coarse_3c offset4_n vret opamp_switch
xcoarse_4c coarse_4c coarse_3e offset4 vret opamp_switch
xcoarse_4d coarse_4c coarse_3g offset4_n vret opamp_switch
xcoarse_5a tap_coarse coarse_4a offset5 vret opamp_switch
xcoarse_5b tap_coarse coarse_4c offset5_n vret opamp_switch

* bias cut for power-down
* ibias goes to vss as well as pbias to vdd, since pbias alone would leave the sink mirroring
* 10 uA from vdd. The first-stage output is pulled down so that the output NMOS cannot fight
* the park switch while the bias dies. These come last so that every device above keeps the
* mismatch draw that a sample's seed gave it before they were added.
xcut_ibias ibias cut vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut_pbias pbias cut_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut_first first cut vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Starting guesses from the tt operating point at vcm = 1.4 V. Without them every
* operating point of the closed loop needs gmin stepping. They change no solution
* (doc/notes/opamp-operating-point.md).
.nodeset v(pbias)=2.07 v(cbias)=0.85 v(cbias_mid)=0.42 v(tail)=2.46 v(trim_tail)=2.43
.nodeset v(drain_n)=2.05 v(drain_p)=2.05 v(cascode_gate)=1.5 v(mirror)=1.1 v(mirror_low)=0.4
.nodeset v(first_low)=0.4 v(first)=1.04 v(zero)=1.04

.ends opamp

* trim-tree switch, PMOS in an n-well on vret
* The taps sit within 60 mV of vret, so a well on vret leaves no body effect and a
* gate at 0 V turns the switch fully on at ss_cold and 3.0 V. No DC current flows.
.subckt opamp_switch a b gate well
xswitch a gate b well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends opamp_switch

.subckt opamp_inverter y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends opamp_inverter

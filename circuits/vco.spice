.subckt vco_cell inp inn outp outn vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss
* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 ; lvt for headroom, wide for gain at ss_hot, 0.18 long for less gds
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 ; matches xm1
* tail dac
xt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 1 of 7, twice min length, single finger so units match
xt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 2 of 7, twice min length, single finger so units match
xt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 3 of 7, twice min length, single finger so units match
xt4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 4 of 7, twice min length, single finger so units match
xt5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 5 of 7, twice min length, single finger so units match
xt6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 6 of 7, twice min length, single finger so units match
xt7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; base tail, unit 7 of 7, twice min length, single finger so units match
xu0_1 tail t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 0 tail, unit 1 of 1, current steps with the load
xu1_1 tail t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 1 tail, unit 1 of 2, current steps with the load
xu1_2 tail t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 1 tail, unit 2 of 2, current steps with the load
xu2_1 tail t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 2 tail, unit 1 of 4, current steps with the load
xu2_2 tail t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 2 tail, unit 2 of 4, current steps with the load
xu2_3 tail t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 2 tail, unit 3 of 4, current steps with the load
xu2_4 tail t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 2 tail, unit 4 of 4, current steps with the load
xu3_1 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 1 of 8, current steps with the load
xu3_2 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 2 of 8, current steps with the load
xu3_3 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 3 of 8, current steps with the load
xu3_4 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 4 of 8, current steps with the load
xu3_5 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 5 of 8, current steps with the load
xu3_6 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 6 of 8, current steps with the load
xu3_7 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 7 of 8, current steps with the load
xu3_8 tail t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; band bit 3 tail, unit 8 of 8, current steps with the load
* load outp
xda outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; diode of the symmetric load, as wide as one control; below its threshold at the 0.15 to 0.25 v swing, so it carries no current
xia1 outp vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 1 of 4, narrow for a lower threshold at ff_cold
xia2 outp vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 2 of 4, narrow for a lower threshold at ff_cold
xia3 outp vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 3 of 4, narrow for a lower threshold at ff_cold
xia4 outp vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 4 of 4, narrow for a lower threshold at ff_cold
xpa1 outp vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 1 of 4, equal to the integral units
xpa2 outp vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 2 of 4, equal to the integral units
xpa3 outp vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 3 of 4, equal to the integral units
xpa4 outp vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 4 of 4, equal to the integral units
xb0a1 outp g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 0 load, unit 1 of 1, units keep the weights at every corner
xb1a1 outp g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 1 load, unit 1 of 2, units keep the weights at every corner
xb1a2 outp g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 1 load, unit 2 of 2, units keep the weights at every corner
xb2a1 outp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 1 of 4, units keep the weights at every corner
xb2a2 outp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 2 of 4, units keep the weights at every corner
xb2a3 outp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 3 of 4, units keep the weights at every corner
xb2a4 outp g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 4 of 4, units keep the weights at every corner
xb3a1 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 1 of 8, units keep the weights at every corner
xb3a2 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 2 of 8, units keep the weights at every corner
xb3a3 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 3 of 8, units keep the weights at every corner
xb3a4 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 4 of 8, units keep the weights at every corner
xb3a5 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 5 of 8, units keep the weights at every corner
xb3a6 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 6 of 8, units keep the weights at every corner
xb3a7 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 7 of 8, units keep the weights at every corner
xb3a8 outp g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 8 of 8, units keep the weights at every corner
* load outn
xdb outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; diode of the symmetric load, as wide as one control; below its threshold at the 0.15 to 0.25 v swing, so it carries no current
xib1 outn vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 1 of 4, narrow for a lower threshold at ff_cold
xib2 outn vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 2 of 4, narrow for a lower threshold at ff_cold
xib3 outn vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 3 of 4, narrow for a lower threshold at ff_cold
xib4 outn vint vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; integral control, unit 4 of 4, narrow for a lower threshold at ff_cold
xpb1 outn vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 1 of 4, equal to the integral units
xpb2 outn vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 2 of 4, equal to the integral units
xpb3 outn vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 3 of 4, equal to the integral units
xpb4 outn vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; proportional control, unit 4 of 4, equal to the integral units
xb0b1 outn g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 0 load, unit 1 of 1, units keep the weights at every corner
xb1b1 outn g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 1 load, unit 1 of 2, units keep the weights at every corner
xb1b2 outn g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 1 load, unit 2 of 2, units keep the weights at every corner
xb2b1 outn g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 1 of 4, units keep the weights at every corner
xb2b2 outn g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 2 of 4, units keep the weights at every corner
xb2b3 outn g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 3 of 4, units keep the weights at every corner
xb2b4 outn g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 2 load, unit 4 of 4, units keep the weights at every corner
xb3b1 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 1 of 8, units keep the weights at every corner
xb3b2 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 2 of 8, units keep the weights at every corner
xb3b3 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 3 of 8, units keep the weights at every corner
xb3b4 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 4 of 8, units keep the weights at every corner
xb3b5 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 5 of 8, units keep the weights at every corner
xb3b6 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 6 of 8, units keep the weights at every corner
xb3b7 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 7 of 8, units keep the weights at every corner
xb3b8 outn g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; band bit 3 load, unit 8 of 8, units keep the weights at every corner
.ends vco_cell

.subckt vco_band b0 b1 b2 b3 vbn g0 g1 g2 g3 t0 t1 t2 t3 vdd vss
* band decode
xgp0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives eight load gates
xgn0 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down, static
xs0 vbn b0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xr0 t0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
xgp1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives 16 load gates
xgn1 g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down, static
xs1 vbn b1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xr1 t1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
xgp2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives 32 load gates
xgn2 g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down, static
xs2 vbn b2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xr2 t2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
xgp3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives 64 load gates
xgn3 g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down, static
xs3 vbn b3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xr3 t3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
.ends vco_band

.subckt vco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ibias vdd vss
* tail bias
* the diode's flicker reaches all four tails at once, so it is a stack of 6 in series by 15 in
* parallel of the 1.3/0.3 unit: 45 times the gate area of two units, tail current within 2.5% at every corner
xd1 ibias ibias stack1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 1 of 6
xd2 stack1 ibias stack2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 2 of 6
xd3 stack2 ibias stack3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 3 of 6
xd4 stack3 ibias stack4 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 4 of 6
xd5 stack4 ibias stack5 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 5 of 6
xd6 stack5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 6 of 6
xband b0 b1 b2 b3 ibias g0 g1 g2 g3 t0 t1 t2 t3 vdd vss vco_band
* ring
xc0 n3 p3 p0 n0 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
xc1 p0 n0 p1 n1 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
xc2 p1 n1 p2 n2 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
xc3 p2 n2 p3 n3 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
* ring load capacitors
xcm0a p0 n0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm0b n0 p0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
xcm1a p1 n1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm1b n1 p1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
xcm2a p2 n2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm2b n2 p2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
xcm3a p3 n3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm3b n3 p3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
.ends vco

.subckt vco_cell inp inn outp outn vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss
* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.18 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 ; lvt for headroom, wide for gain at ss_hot, l=0.18 for less gds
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
xb0a1 outp g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 0 load, unit 1 of 1, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb1a1 outp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 1 load, unit 1 of 2, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb1a2 outp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 1 load, unit 2 of 2, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2a1 outp g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 1 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2a2 outp g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 2 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2a3 outp g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 3 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2a4 outp g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 4 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a1 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 1 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a2 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 2 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a3 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 3 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a4 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 4 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a5 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 5 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a6 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 6 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a7 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 7 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3a8 outp g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 8 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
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
xb0b1 outn g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 0 load, unit 1 of 1, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb1b1 outn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 1 load, unit 1 of 2, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb1b2 outn g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 1 load, unit 2 of 2, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2b1 outn g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 1 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2b2 outn g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 2 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2b3 outn g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 3 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb2b4 outn g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 2 load, unit 4 of 4, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b1 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 1 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b2 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 2 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b3 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 3 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b4 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 4 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b5 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 5 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b6 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 6 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b7 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 7 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
xb3b8 outn g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; band bit 3 load, unit 8 of 8, lvt past its zero-temperature point at the 1.2 v drive, so that the segments slow the ring as it warms
cw_tail tail vss 3f
.ends vco_cell

.subckt vco_band b0 b1 b2 b3 vbn g0 g1 g2 g3 t0 t1 t2 t3 von vdd vss
* band decode
xgp0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives eight load gates
xgn0 g0 b0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down to the segment drive level, static
xs0 vbn b0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xip0 nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rail-to-rail complement for the tail side, since the load gate line stops at the drive level
xin0 nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; complement pull-down, static
xr0 t0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
xgp1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives 16 load gates
xgn1 g1 b1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down to the segment drive level, static
xs1 vbn b1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xip1 nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rail-to-rail complement for the tail side, since the load gate line stops at the drive level
xin1 nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; complement pull-down, static
xr1 t1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
xgp2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives 32 load gates
xgn2 g2 b2 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down to the segment drive level, static
xs2 vbn b2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xip2 nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rail-to-rail complement for the tail side, since the load gate line stops at the drive level
xin2 nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; complement pull-down, static
xr2 t2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
xgp3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; band inverter, static, drives 64 load gates
xgn3 g3 b3 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; band inverter pull-down to the segment drive level, static
xs3 vbn b3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the tail bias when the bit is set, no dc current
xip3 nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rail-to-rail complement for the tail side, since the load gate line stops at the drive level
xin3 nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; complement pull-down, static
xr3 t3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; grounds the tail gates when the bit is clear
cw_nb0 nb0 vss 2f
cw_nb1 nb1 vss 2f
cw_nb2 nb2 vss 2f
cw_nb3 nb3 vss 2f
.ends vco_band

.subckt vco_drive ibias von vdd vss
* segment drive, a fixed drop below vdd from a copy of the bandgap unit
xdon von ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; 10 ua sink, four local bias units
xron1 vdd ron1 vss sky130_fd_pr__res_high_po_0p69 l=82.8 ; 1.2 v drop at 10 ua in three units, same kind as the bias resistors so the drop is a ratio of the bandgap
xron2 ron1 ron2 vss sky130_fd_pr__res_high_po_0p69 l=82.8 ; drop unit
xron3 ron2 von vss sky130_fd_pr__res_high_po_0p69 l=82.8 ; drop unit
xcon von vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf holds the segment gates' drop against ring coupling and supply steps
cw_ron1 ron1 vss 2f
cw_ron2 ron2 vss 2f
.ends vco_drive

.subckt vco_swing ibias vint g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss
* local bias
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 ; diode, 2.5 ua a unit as the loop filter's string sink

* local window, a copy of the loop filter's string
xrw1 vdd lw1 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw2 lw1 lw2 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw3 lw2 lw3 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw4 lw3 lw4 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw5 lw4 lw5 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw6 lw5 lw6 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw7 lw6 lw7 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw8 lw7 lw8 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw9 lw8 lw9 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw10 lw9 lw10 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw11 lw10 lw11 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw12 lw11 lw12 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw13 lw12 lw13 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw14 lw13 lw14 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw15 lw14 lw15 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw16 lw15 lw16 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw17 lw16 lw17 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw18 lw17 lw18 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw19 lw18 lw19 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw20 lw19 lhi vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw21 lhi lw21 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw22 lw21 lw22 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw23 lw22 lmid vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw24 lmid lw24 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw25 lw24 lw25 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xrw26 lw25 llo vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua as in the loop filter
xmw llo ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=42 ; 105 ua string sink at the loop filter's density
* the taps carry the bias current's relative noise times their 1.15 v drop, which reaches the tail
* as that noise over the swing; vhi's path is filtered at the target below, vmid's here
xrfmid lmid fmid vss sky130_fd_pr__res_xhigh_po_0p35 l=175 ; about 1.3 mohm, no dc current
xcfmid fmid vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pf to vdd, pole near 60 khz, under the loop bandwidth

* swing reference, vhi + |vtp| + delta
xfn fd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; 10 ua into the pmos diode
xfd fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 ; pmos diode, 2 ua a unit
xfs vswing fd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 ; 10 ua, of which 7.5 ua through the followers, about 1 ua a unit, sets delta near 60 mv
xf1 fx lhi vswing vswing sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 ; upper follower, integral unit kind, own well; eight units against flicker
xf2 vss lmid fx fx sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8 ; lower follower holds the upper one's vsd near the ring's swing, where its dibl is the integral device's

* the ring's low level at 800 mhz sits 60 to 110 mv above the replica's static one, so the target is
* put a fixed 100 mv under the reference, which widens the swing for the buffers at cold corners
xrof vswing vtarget vss sky130_fd_pr__res_high_po_0p69 l=87 ; 40 kohm at 2.5 ua, a ratio of the bandgap like the window drops
xsof vtarget ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 ua, one local bias unit
xrft vtarget ftarget vss sky130_fd_pr__res_xhigh_po_0p35 l=175 ; about 1.3 mohm into a gate, filters the taps', the followers' and the offset's noise
xcft ftarget vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; about 2 pf to vdd, pole near 60 khz, outside the swing loop

* replica cell, one side conducting, integral gates on vint so that the swing stays that of the window
* top over the whole window and the buffers keep their input at vlo
xrep vdd vss rhigh rlow vint fmid g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss vco_cell

* amplifier, replica low level against the reference
xat as ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; 5 ua tail
xa1 am ftarget as vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference input on the mirror's diode side, large against flicker
xa2 ao rlow as vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; replica input, matches xa1
xam am am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt mirror keeps ao near vdd - 0.6 v, above the pair's tail at 1.5 v inputs
xao ao am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xam
xcc ao vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 ; 5.4 pf dominant pole of the swing loop, to vdd with the output device's source

* tail bias line
xout vbn ao vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 ; output device, feeds the stack up to about 300 ua
* the stack's flicker reaches all four tails at once, so it is 6 in series by 15 in parallel of the
* 1.3/0.3 unit; inside the swing loop's bandwidth the loop takes it out
xd1 vbn vbn stack1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 1 of 6
xd2 stack1 vbn stack2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 2 of 6
xd3 stack2 vbn stack3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 3 of 6
xd4 stack3 vbn stack4 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 4 of 6
xd5 stack4 vbn stack5 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 5 of 6
xd6 stack5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=15 ; bias diode, level 6 of 6
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf against the amplifier's noise and the tails' kick-back

* wiring
cw_lw1 lw1 vss 1f
cw_lw2 lw2 vss 1f
cw_lw3 lw3 vss 1f
cw_lw4 lw4 vss 1f
cw_lw5 lw5 vss 1f
cw_lw6 lw6 vss 1f
cw_lw7 lw7 vss 1f
cw_lw8 lw8 vss 1f
cw_lw9 lw9 vss 1f
cw_lw10 lw10 vss 1f
cw_lw11 lw11 vss 1f
cw_lw12 lw12 vss 1f
cw_lw13 lw13 vss 1f
cw_lw14 lw14 vss 1f
cw_lw15 lw15 vss 1f
cw_lw16 lw16 vss 1f
cw_lw17 lw17 vss 1f
cw_lw18 lw18 vss 1f
cw_lw19 lw19 vss 1f
cw_lw21 lw21 vss 1f
cw_lw22 lw22 vss 1f
cw_lw24 lw24 vss 1f
cw_lw25 lw25 vss 1f
cw_lhi lhi vss 2f
cw_lmid lmid vss 2f
cw_fmid fmid vss 2f
cw_llo llo vss 2f
cw_fd fd vss 2f
cw_vswing vswing vss 2f
cw_vtarget vtarget vss 2f
cw_ftarget ftarget vss 2f
cw_fx fx vss 1f
cw_rhigh rhigh vss 3f
cw_rlow rlow vss 3f
cw_as as vss 2f
cw_am am vss 2f
cw_ao ao vss 2f
cw_stack1 stack1 vss 2f
cw_stack2 stack2 vss 2f
cw_stack3 stack3 vss 2f
cw_stack4 stack4 vss 2f
cw_stack5 stack5 vss 2f
.ends vco_swing

.subckt vco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ibias vdd vss
* tail bias, segment drive and band decode
xswing ibias vint g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss vco_swing
xdrive ibias von vdd vss vco_drive
xband b0 b1 b2 b3 vbn g0 g1 g2 g3 t0 t1 t2 t3 von vdd vss vco_band
* ring
xc0 n3 p3 p0 n0 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss vco_cell
xc1 p0 n0 p1 n1 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss vco_cell
xc2 p1 n1 p2 n2 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss vco_cell
xc3 p2 n2 p3 n3 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss vco_cell
* ring load capacitors
xcm0a p0 n0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm0b n0 p0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
xcm1a p1 n1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm1b n1 p1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
xcm2a p2 n2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm2b n2 p2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
xcm3a p3 n3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; sets the stage delay, band 0 below 560 mhz at ff_cold
xcm3b n3 p3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 ; mirrored plates keep p and n loaded alike
* wiring
cw_p0 p0 vss 4f
cw_n0 n0 vss 4f
cw_p1 p1 vss 4f
cw_n1 n1 vss 4f
cw_p2 p2 vss 4f
cw_n2 n2 vss 4f
cw_p3 p3 vss 4f
cw_n3 n3 vss 4f
cw_von von vss 5f
cw_vbn vbn vss 10f
cw_g0 g0 vss 5f
cw_t0 t0 vss 5f
cw_g1 g1 vss 5f
cw_t1 t1 vss 5f
cw_g2 g2 vss 5f
cw_t2 t2 vss 5f
cw_g3 g3 vss 5f
cw_t3 t3 vss 5f
.ends vco

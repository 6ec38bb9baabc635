.subckt cml2cmos_buffer inp inn out nbias vdd vss
* input stage
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; tail, 8 times the bank diode, long for matching
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; input pair, area set by offset against ring-node load
xm2 a1 inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xm1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, minimum length for a fast mirror pole
xm4 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xm3

* inverters
xn1 a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt for lower threshold mismatch than nfet_01v8 of this area
xp1 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; strong pull-up puts the trip near the middle of the a1 swing
xn2 a3 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lvt for matching, its trip sets the rising output edge
xp2 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice xn2 for equal edges
xn3 out a3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; drives two inv_4 inputs and 5 ff with 45 ps edges
xp3 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; twice xn3 for equal edges

* wiring
cw_tail tail vss 2f
cw_d1 d1 vss 2f
cw_a1 a1 vss 2f
cw_a2 a2 vss 2f
cw_a3 a3 vss 2f
.ends cml2cmos_buffer

.subckt cml2cmos_dummy inp inn nbias vdd vss
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 0.4 of the buffer tail matches its input charge
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same pair as the buffer
xm2 a1 inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same pair as the buffer
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; scaled with the tail to keep the drain swings of the buffer
xm4 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; matches xm3
cw_tail tail vss 2f
cw_d1 d1 vss 2f
cw_a1 a1 vss 2f
.ends cml2cmos_dummy

.subckt cml2cmos p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ibias vdd vss
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; takes the 20 ua from the bias block, about 0.92 v
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pf, holds the tail gates against the kicks of sixteen tails

* phases
xb0 p0 n0 clk0 ibias vdd vss cml2cmos_buffer
xb1 p1 n1 clk1 ibias vdd vss cml2cmos_buffer
xb2 p2 n2 clk2 ibias vdd vss cml2cmos_buffer
xb3 p3 n3 clk3 ibias vdd vss cml2cmos_buffer
xb4 n0 p0 clk4 ibias vdd vss cml2cmos_buffer
xb5 n1 p1 clk5 ibias vdd vss cml2cmos_buffer
xb6 n2 p2 clk6 ibias vdd vss cml2cmos_buffer
xb7 n3 p3 clk7 ibias vdd vss cml2cmos_buffer

* divider buffer and dummies
xbdiv p0 n0 clkdiv ibias vdd vss cml2cmos_buffer
xd1 p1 n1 ibias vdd vss cml2cmos_dummy ; stands in for xbdiv
xd2 p2 n2 ibias vdd vss cml2cmos_dummy ; stands in for xbdiv
xd3 p3 n3 ibias vdd vss cml2cmos_dummy ; stands in for xbdiv
xr0 n0 p0 ibias vdd vss cml2cmos_dummy ; reversed, gives n0 the same pair sides as p0
xr1 n1 p1 ibias vdd vss cml2cmos_dummy ; reversed, gives n1 the same pair sides as p1
xr2 n2 p2 ibias vdd vss cml2cmos_dummy ; reversed, gives n2 the same pair sides as p2
xr3 n3 p3 ibias vdd vss cml2cmos_dummy ; reversed, gives n3 the same pair sides as p3
.ends cml2cmos

.subckt cml2cmos_input in a2 ibias vdd vss
* first coupling and self-bias
xc in g sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 ff, six times the gate, so g gets most of the ring's swing
xr g a1 vss sky130_fd_pr__res_high_po_0p35 l=50 ; about 48 kohm, holds g at the mean of a1 and settles within 15 ns, corner near 200 mhz

* first inverter held at its trip point
xp1 a1 g vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; area sets the trip-point mismatch, three times xn1 for a trip near mid-supply
xn1 a1 g f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; area sets the trip-point mismatch, width bounded by the ring-node load
xf f ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 6.7 times the bank diode, 133 ua from the bias block, below the inverter's own current, so the stage draws what the bias sets
xcf f vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 ff, carries each edge's charge so xf limits only the mean current

* second coupling and self-bias, a1's mean and the second trip point never meet
xc2 a1 g2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; about 150 ff, four times the gate, so g2 gets most of a1's swing
xr2 g2 a2 vss sky130_fd_pr__res_high_po_0p35 l=25 ; about 24 kohm, settles the start within 15 ns (48 kohm took 30), holds g2 at the mean of a2, so this stage's offset moves a2's duty more than its crossing

* second inverter held at its trip point
xp2 a2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; area sets the residual offset, three times xn2 for a trip near mid-supply
xn2 a2 g2 f2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; area sets the residual offset
xf2 f2 ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 10 times the bank diode, about 200 ua from the bias block, so the stage's mean current follows the bias
xcf2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 ff, carries each edge's charge so xf2 limits only the mean current

* wiring
cw_g g vss 2f
cw_f f vss 3f
cw_a1 a1 vss 3f
cw_g2 g2 vss 2f
cw_f2 f2 vss 3f
.ends cml2cmos_input

.subckt cml2cmos_output a2 out vdd vss
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; its offset meets a2's steep edge, drives the output stage
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice xn3 for equal edges
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; drives two inv_4 inputs and 5 ff with 45 ps edges
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; twice xn4 for equal edges

* wiring
cw_a3 a3 vss 2f
.ends cml2cmos_output

.subckt cml2cmos_divider a2 out vdd vss
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; small, a light second load on clk0's a2
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; same ratio to xn3 as in the phase chains
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; drives the prescaler input and 5 ff
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; twice xn4 for equal edges

* wiring
cw_a3 a3 vss 1f
.ends cml2cmos_divider

.subckt cml2cmos_dummy a2 vdd vss
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; same as the divider chain's first inverter
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; same as the divider chain's first inverter
xn4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; same load on a3 as in the divider chain
xp4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; same load on a3 as in the divider chain

* wiring
cw_a3 a3 vss 1f
.ends cml2cmos_dummy

.subckt cml2cmos p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ibias vdd vss
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; takes the 20 ua from the bias block, about 0.92 v
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pf, holds the foot gates against the kicks of sixteen stages

* two coupled stages a ring node, clk k follows the node that crosses k times 45 degrees after p0
xi0 p0 s0 ibias vdd vss cml2cmos_input
xi1 p1 s1 ibias vdd vss cml2cmos_input
xi2 p2 s2 ibias vdd vss cml2cmos_input
xi3 p3 s3 ibias vdd vss cml2cmos_input
xi4 n0 s4 ibias vdd vss cml2cmos_input
xi5 n1 s5 ibias vdd vss cml2cmos_input
xi6 n2 s6 ibias vdd vss cml2cmos_input
xi7 n3 s7 ibias vdd vss cml2cmos_input

* output chains, the divider's beside clk0's after its second stage
xo0 s0 clk0 vdd vss cml2cmos_output
xo1 s1 clk1 vdd vss cml2cmos_output
xo2 s2 clk2 vdd vss cml2cmos_output
xo3 s3 clk3 vdd vss cml2cmos_output
xo4 s4 clk4 vdd vss cml2cmos_output
xo5 s5 clk5 vdd vss cml2cmos_output
xo6 s6 clk6 vdd vss cml2cmos_output
xo7 s7 clk7 vdd vss cml2cmos_output
xodiv s0 clkdiv vdd vss cml2cmos_divider

* dummies give every second stage the load that xodiv puts on s0
xd1 s1 vdd vss cml2cmos_dummy
xd2 s2 vdd vss cml2cmos_dummy
xd3 s3 vdd vss cml2cmos_dummy
xd4 s4 vdd vss cml2cmos_dummy
xd5 s5 vdd vss cml2cmos_dummy
xd6 s6 vdd vss cml2cmos_dummy
xd7 s7 vdd vss cml2cmos_dummy

* wiring
cw_s0 s0 vss 3f
cw_s1 s1 vss 3f
cw_s2 s2 vss 3f
cw_s3 s3 vss 3f
cw_s4 s4 vss 3f
cw_s5 s5 vss 3f
cw_s6 s6 vss 3f
cw_s7 s7 vss 3f
.ends cml2cmos

.subckt cml2cmos_input in a1 f ibias vdd vss
* coupling and self-bias
xc in g sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 ff, six times the gate, so g gets most of the ring's swing
xr g a1 vss sky130_fd_pr__res_high_po_0p35 l=50 ; about 48 kohm, holds g at the mean of a1 and settles within 15 ns, corner near 200 mhz

* inverter held at the mean of its output; the foot carries less than the inverter's own current, so
* a1 settles where xp1 carries the foot current, up to a pmos threshold below the supply at fast and hot
xp1 a1 g vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; area sets the bias-point mismatch, three times xn1
xn1 a1 g f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; area sets the bias-point mismatch, width bounded by the ring-node load
xf f ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 6.7 times the bank diode, 133 ua from the bias block for this stage and the two first inverters on f
xcf f vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 ff, carries each edge's charge so xf limits only the mean current

* wiring
cw_g g vss 2f
cw_f f vss 3f
.ends cml2cmos_input

.subckt cml2cmos_output a1 out f vdd vss
* first inverter a scaled copy of the input stage, its nmos on the stage's foot node, so its trip follows a1's bias point
xn2 a2 a1 f vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; area for matching, its offset moves the edge
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; three times xn2, the input stage's ratio
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the output stage
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice xn3 for equal edges
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; drives two inv_4 inputs and 5 ff with 45 ps edges
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; twice xn4 for equal edges

* wiring
cw_a2 a2 vss 2f
cw_a3 a3 vss 2f
.ends cml2cmos_output

.subckt cml2cmos_divider a1 out f vdd vss
* first inverter on the stage's foot node as in the phase chains
xn2 a2 a1 f vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; a light second load on a0; at 0.6 um a2 stuck high in band 15 at ss cold and at fast hot corners
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2.5 times xn2, below the phase chains' ratio: clkdiv at most 77% duty in band 15 but at ff, 1.89 v, 125 c
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output stage
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xn3 for equal edges
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; drives the prescaler input and 5 ff
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; twice xn4 for equal edges

* wiring
cw_a2 a2 vss 1f
cw_a3 a3 vss 1f
.ends cml2cmos_divider

.subckt cml2cmos_dummy a1 f vdd vss
xn2 a2 a1 f vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; same as the divider chain's first inverter
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as the divider chain's first inverter
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same load on a2 as in the divider chain
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same load on a2 as in the divider chain

* wiring
cw_a2 a2 vss 1f
cw_a3 a3 vss 1f
.ends cml2cmos_dummy

.subckt cml2cmos p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ibias vdd vss
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; takes the 20 ua from the bias block, about 0.92 v
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pf, holds the foot gates against the kicks of eight stages

* one input stage a ring node, clk k follows the node that crosses k times 45 degrees after p0
xi0 p0 a0 f0 ibias vdd vss cml2cmos_input
xi1 p1 a1 f1 ibias vdd vss cml2cmos_input
xi2 p2 a2 f2 ibias vdd vss cml2cmos_input
xi3 p3 a3 f3 ibias vdd vss cml2cmos_input
xi4 n0 a4 f4 ibias vdd vss cml2cmos_input
xi5 n1 a5 f5 ibias vdd vss cml2cmos_input
xi6 n2 a6 f6 ibias vdd vss cml2cmos_input
xi7 n3 a7 f7 ibias vdd vss cml2cmos_input

* output chains, the divider's beside clk0's on a0
xo0 a0 clk0 f0 vdd vss cml2cmos_output
xo1 a1 clk1 f1 vdd vss cml2cmos_output
xo2 a2 clk2 f2 vdd vss cml2cmos_output
xo3 a3 clk3 f3 vdd vss cml2cmos_output
xo4 a4 clk4 f4 vdd vss cml2cmos_output
xo5 a5 clk5 f5 vdd vss cml2cmos_output
xo6 a6 clk6 f6 vdd vss cml2cmos_output
xo7 a7 clk7 f7 vdd vss cml2cmos_output
xodiv a0 clkdiv f0 vdd vss cml2cmos_divider

* dummies give every input stage and foot node the second load that xodiv puts on a0 and f0
xd1 a1 f1 vdd vss cml2cmos_dummy
xd2 a2 f2 vdd vss cml2cmos_dummy
xd3 a3 f3 vdd vss cml2cmos_dummy
xd4 a4 f4 vdd vss cml2cmos_dummy
xd5 a5 f5 vdd vss cml2cmos_dummy
xd6 a6 f6 vdd vss cml2cmos_dummy
xd7 a7 f7 vdd vss cml2cmos_dummy

* wiring
cw_a0 a0 vss 3f
cw_a1 a1 vss 3f
cw_a2 a2 vss 3f
cw_a3 a3 vss 3f
cw_a4 a4 vss 3f
cw_a5 a5 vss 3f
cw_a6 a6 vss 3f
cw_a7 a7 vss 3f
cw_f0 f0 vss 2f
cw_f1 f1 vss 2f
cw_f2 f2 vss 2f
cw_f3 f3 vss 2f
cw_f4 f4 vss 2f
cw_f5 f5 vss 2f
cw_f6 f6 vss 2f
cw_f7 f7 vss 2f
.ends cml2cmos

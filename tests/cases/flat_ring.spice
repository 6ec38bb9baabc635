* flat ring in the form of the extraction: devices X0.., inner nets by cell (xc0_tail),
* drain and source in either order, no vco_cell or vco_band
.subckt vco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ibias vdd vss
X0 n0 n3 xc0_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X1 xc0_tail p3 p0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X2 xc0_tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X3 vss t0 xc0_tail vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X4 vdd vint p0 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X5 p0 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X6 n0 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X7 vdd vint n0 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X8 p0 vprop vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X9 vdd vprop n0 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X10 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X11 n0 n0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X12 vdd g0 p0 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X13 n0 g0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X14 p0 n0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
X15 n1 p0 xc1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X16 xc1_tail n0 p1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X17 xc1_tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X18 vss t0 xc1_tail vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X19 vdd vint p1 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X20 p1 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X21 n1 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X22 vdd vint n1 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X23 p1 vprop vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X24 vdd vprop n1 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X25 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X26 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X27 vdd g0 p1 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X28 n1 g0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X29 p1 n1 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
X30 n2 p1 xc2_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X31 xc2_tail n1 p2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X32 xc2_tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X33 vss t0 xc2_tail vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X34 vdd vint p2 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X35 p2 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X36 n2 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X37 vdd vint n2 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X38 p2 vprop vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X39 vdd vprop n2 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X40 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X41 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X42 vdd g0 p2 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X43 n2 g0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X44 p2 n2 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
X45 n3 p2 xc3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X46 xc3_tail n2 p3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=12 l=0.18
X47 xc3_tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X48 vss t0 xc3_tail vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.3
X49 vdd vint p3 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X50 p3 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X51 n3 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X52 vdd vint n3 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X53 p3 vprop vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X54 vdd vprop n3 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X55 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X56 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X57 vdd g0 p3 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X58 n3 g0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.15
X59 p3 n3 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
X60 ibias ibias stack1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.3 l=0.3
X61 stack1 ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.3 l=0.3
X62 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
X63 vss b0 g0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X64 t0 b0 ibias vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X65 vss g0 t0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 p0 vss 1.2e-15
Cw1 n0 p1 3.1e-16
Cw2 xc0_tail vss 5.8e-15
.ends vco

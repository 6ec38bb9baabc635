* The cells of bench vco
* vco
.subckt vco vint vprop vdd vss
X0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
.ends
* bias
.subckt bias ib vdd vss
.ends

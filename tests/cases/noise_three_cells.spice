.subckt vco_cell inp inn outp outn vint vprop g0 g1 g2 g3 t0 t1 t2 t3 vbn vdd vss
rdummy outp outn 1k
.ends vco_cell

.subckt vco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ibias vdd vss
xc0 n3 p3 p0 n0 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
xc1 p0 n0 p1 n1 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
xc2 p1 n1 p2 n2 vint vprop g0 g1 g2 g3 t0 t1 t2 t3 ibias vdd vss vco_cell
.ends vco

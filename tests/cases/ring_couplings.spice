* drawn ring's wiring with a known answer: every stage's halves are equal but for n1-p2
* (2.25 fF in two capacitors against p1-n2 2.0 fF) and p0-vss (5.05 fF against n0-vss 5.0 fF)
.subckt vco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ibias vdd vss
X0 n0 n3 tail0 vss sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=12.35 as=2.1 ps=12.35 w=12 l=0.18
* stage 0, inputs n3 and p3 crossed
C0 n3 n0 2f
C1 p3 p0 2e-15
C2 n3 p0 0.1f
C3 p3 n0 1e-16
C4 p0 n0 5f
* stage 1
C5 p0 n1 2f
C6 n0 p1 2f
C7 p0 p1 0.1f
C8 n0 n1 0.1f
C9 p1 n1 5f
* stage 2
C10 p1 n2 2f
C11 n1 p2 2f
C12 p2 n1 0.25f
C13 p1 p2 0.1f
C14 n2 n1 0.1f
C15 p2 n2 5f
* stage 3
C16 p2 n3 2f
C17 n2 p3 2f
C18 p2 p3 0.1f
C19 n2 n3 0.1f
C20 p3 n3 5f
* supplies
C21 p0 vdd 8f
C22 n0 vdd 8f
C23 p1 vdd 8f
C24 n1 vdd 8f
C25 p2 vdd 8f
C26 n2 vdd 8f
C27 p3 vdd 8f
C28 n3 vdd 8f
C29 p0 vss 5.05f
C30 n0 vss 5f
C31 p1 vss 5f
C32 n1 vss 5f
C33 p2 vss 5f
C34 n2 vss 5f
C35 p3 vss 5f
C36 n3
+ vss 5f
C37 vdd vss 100f
C38 vdd vdd 1f
.ends vco
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
C0 p0 n0 1f
.ends sky130_fd_sc_hd__inv_4

.subckt inner a b out vdd vss
xn out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ; gate on a
xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ; gate on a
xbuf b vss vss vdd vdd bb sky130_fd_sc_hd__clkbuf_1 ; cell on b
xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xr bb out vss sky130_fd_pr__res_high_po_0p69 l=24
.ends
.subckt top a b c out vdd vss
xi1 a b o1 vdd vss inner
xi2 c b out vdd vss inner
xinv c vss vss vdd vdd cb sky130_fd_sc_hd__inv_1
cw_a a vss 5f
.ends

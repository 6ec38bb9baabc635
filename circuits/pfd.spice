.subckt pfd ref div en up upb dn dnb vdd vss
* input buffers
xinref ref vss vss vdd vdd refi sky130_fd_sc_hd__clkbuf_1 ; same cell on both inputs, so both flops see the same clock edge
xindiv div vss vss vdd vdd divi sky130_fd_sc_hd__clkbuf_1 ; matches xinref
cw_refi refi vss 2f
cw_divi divi vss 2f

* flops and reset
xffup refi vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 ; up flop
xffdn divi vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 ; dn flop
xboth qup qdn vss vss vdd vdd both sky130_fd_sc_hd__nand2_1 ; both set
xdelay1 both vss vss vdd vdd bothd1 sky130_fd_sc_hd__clkdlybuf4s25_1 ; with the next cell 195 ps at ff_cold
xdelay2 bothd1 vss vss vdd vdd bothd sky130_fd_sc_hd__clkbuf_1 ; second part of the reset delay
xrst bothd en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1 ; en low holds both flops in reset
cw_qup qup vss 3f
cw_qdn qdn vss 3f
cw_both both vss 2f
cw_bothd1 bothd1 vss 2f
cw_bothd bothd vss 2f
cw_rstb rstb vss 4f
* up splitter
xmnu1 uinv qup vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; buffers the flop output
xmpu1 uinv qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nfet for equal edges
xmnu2 udir uinv vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; inverting branch, sized against the pass gate
xmpu2 udir uinv vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; inverting branch, sized against the pass gate
xmnug upass vdd uinv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass gate stands in for one inverter delay
xmpug upass vss uinv vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate stands in for one inverter delay
xmnu3 up upass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both pump switch gates
xmpu3 up upass vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; ratio puts the crossing near mid rail
xmnu4 upb udir vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both pump switch gates
xmpu4 upb udir vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; ratio puts the crossing near mid rail
xmnu5 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak latch aligns the two edges
xmpu5 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak latch aligns the two edges
xmnu6 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak latch aligns the two edges
xmpu6 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak latch aligns the two edges
cw_uinv uinv vss 2f
cw_udir udir vss 2f
cw_upass upass vss 2f
* dn splitter
xmnd1 dinv qdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; buffers the flop output
xmpd1 dinv qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nfet for equal edges
xmnd2 ddir dinv vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; inverting branch, sized against the pass gate
xmpd2 ddir dinv vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; inverting branch, sized against the pass gate
xmndg dpass vdd dinv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass gate stands in for one inverter delay
xmpdg dpass vss dinv vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate stands in for one inverter delay
xmnd3 dn dpass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both pump switch gates
xmpd3 dn dpass vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; ratio puts the crossing near mid rail
xmnd4 dnb ddir vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both pump switch gates
xmpd4 dnb ddir vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; ratio puts the crossing near mid rail
xmnd5 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak latch aligns the two edges
xmpd5 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak latch aligns the two edges
xmnd6 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak latch aligns the two edges
xmpd6 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; weak latch aligns the two edges
cw_dinv dinv vss 2f
cw_ddir ddir vss 2f
cw_dpass dpass vss 2f
.ends

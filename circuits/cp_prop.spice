.subckt cp_prop up upb dn dnb c0 c1 c2 c3 c4 c5 out vdum ibias vdd vss
* bias
xmbias ibias ibias nbs vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=23 ; diode, 23 units give 0.43 ua a unit so that every corner trims inside codes 1 to 63
xmbsw nbs vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; closed copy of the code switches, 3 units each
xmleg pbias ibias nls vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 ; 38 into 40 pmos units centre up against dn over the corners
xmlsw nls vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13 ; closed copy of the code switches
xmpbias pbias pbias pbs vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 ; pmos diode, 40 units
xmpbsw pbs vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 ; closed copy of the code switches
* code inverters
xmnc0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static code, minimum size
xmpc0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static code, minimum size
xmnc1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static code, minimum size
xmpc1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static code, minimum size
xmnc2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static code, minimum size
xmpc2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static code, minimum size
xmnc3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static code, minimum size
xmpc3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static code, minimum size
xmnc4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static code, minimum size
xmpc4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static code, minimum size
xmnc5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static code, minimum size
xmpc5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static code, minimum size
* dn dac
xmdn0 nsum ibias ns0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 ; bit 0, 3 units of 0.43 ua, m keeps ratios exact
xmdnsw0 ns0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; code switch, long for low leakage when off
xmdn1 nsum ibias ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 ; bit 1, 6 units of 0.43 ua, m keeps ratios exact
xmdnsw1 ns1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; code switch, long for low leakage when off
xmdn2 nsum ibias ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 ; bit 2, 12 units of 0.43 ua, m keeps ratios exact
xmdnsw2 ns2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; code switch, long for low leakage when off
xmdn3 nsum ibias ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 ; bit 3, 24 units of 0.43 ua, m keeps ratios exact
xmdnsw3 ns3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; code switch, long for low leakage when off
xmdn4 nsum ibias ns4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 ; bit 4, 48 units of 0.43 ua, m keeps ratios exact
xmdnsw4 ns4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; code switch, long for low leakage when off
xmdn5 nsum ibias ns5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 ; bit 5, 96 units of 0.43 ua, m keeps ratios exact
xmdnsw5 ns5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 ; code switch, long for low leakage when off
* up dac
xmup0 psum pbias ps0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 ; bit 0, 3 units of 0.43 ua
xmupsw0 ps0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code switch, long for low leakage at 125 c
xmup1 psum pbias ps1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 ; bit 1, 6 units of 0.43 ua
xmupsw1 ps1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; code switch, long for low leakage at 125 c
xmup2 psum pbias ps2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 ; bit 2, 12 units of 0.43 ua
xmupsw2 ps2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; code switch, long for low leakage at 125 c
xmup3 psum pbias ps3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 ; bit 3, 24 units of 0.43 ua
xmupsw3 ps3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; code switch, long for low leakage at 125 c
xmup4 psum pbias ps4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 ; bit 4, 48 units of 0.43 ua
xmupsw4 ps4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 ; code switch, long for low leakage at 125 c
xmup5 psum pbias ps5 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=96 ; bit 5, 96 units of 0.43 ua
xmupsw5 ps5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 ; code switch, long for low leakage at 125 c
* cascodes
xmucas psw vss psum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate at vss, hides the dac drains from the switches
xmdcas nsw vcn nsum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; hides the dac drains from the switches
xmcnleg vcn pbias pcs vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; 1.6 ua cascode bias
xmcnsw pcs vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; closed copy of the code switches
xmcnb vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; puts the dn dac drain near 0.2 v
* steering
xmsdo out dn nsw vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dn to out, as wide as the up switch for equal injection
xmsdd vdum dnb nsw vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dn to the dummy, same as its twin
xmsuo psw up out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; up to out, lvt nfet passes code 63 at 0.8 v with ss transistors at 1.71 v and -40 c (w=2 left 50 of 64 ua)
xmsud psw upb vdum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; up to the dummy, same as its twin
cw_pbias pbias vss 10f
cw_nbs nbs vss 2f
cw_nls nls vss 2f
cw_pbs pbs vss 2f
cw_nsum nsum vss 8f
cw_psum psum vss 8f
cw_nsw nsw vss 3f
cw_psw psw vss 3f
cw_vcn vcn vss 3f
cw_pcs pcs vss 1f
cw_cb0 cb0 vss 3f
cw_cb1 cb1 vss 3f
cw_cb2 cb2 vss 3f
cw_cb3 cb3 vss 3f
cw_cb4 cb4 vss 3f
cw_cb5 cb5 vss 3f
cw_ns0 ns0 vss 2f
cw_ns1 ns1 vss 2f
cw_ns2 ns2 vss 2f
cw_ns3 ns3 vss 2f
cw_ns4 ns4 vss 2f
cw_ns5 ns5 vss 2f
cw_ps0 ps0 vss 2f
cw_ps1 ps1 vss 2f
cw_ps2 ps2 vss 2f
cw_ps3 ps3 vss 2f
cw_ps4 ps4 vss 2f
cw_ps5 ps5 vss 2f
.ends

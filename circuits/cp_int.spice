.subckt cp_int up upb dn dnb c0 c1 c2 c3 c4 c5 out ibias vdd vss
* bias
xmbias ibias ibias nbs vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=172 ; diode, 172 units keep the lsb at the proportional lsb over 7.4
xmbsw nbs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=57 ; closed copy of the code switches, 3 units each
xmleg tbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=96 ; 5.6 ua for the tail mirror, so that tbias settles within 0.3 us of the bias
xmtbias tbias tbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 ; tail diode, 70 na a unit
xmcnleg vcn tbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 ; 0.84 ua cascode bias
xmcnb vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; puts the dn dac drain near 0.2 v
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
* dac
xmdn0 nsum ibias ns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 ; bit 0, 3 units of 58 na
xmdnsw0 ns0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; code switch
xmdn1 nsum ibias ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 ; bit 1, 6 units of 58 na
xmdnsw1 ns1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; code switch
xmdn2 nsum ibias ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 ; bit 2, 12 units of 58 na
xmdnsw2 ns2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; code switch
xmdn3 nsum ibias ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=24 ; bit 3, 24 units of 58 na
xmdnsw3 ns3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; code switch
xmdn4 nsum ibias ns4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=48 ; bit 4, 48 units of 58 na
xmdnsw4 ns4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 ; code switch
xmdn5 nsum ibias ns5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=96 ; bit 5, 96 units of 58 na
xmdnsw5 ns5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 ; code switch
xmup0 psum vbp ps0 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 ; bit 0, gate from the servo
xmupsw0 ps0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; code switch
xmup1 psum vbp ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 ; bit 1, gate from the servo
xmupsw1 ps1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; code switch
xmup2 psum vbp ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 ; bit 2, gate from the servo
xmupsw2 ps2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; code switch
xmup3 psum vbp ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 ; bit 3, gate from the servo
xmupsw3 ps3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; code switch
xmup4 psum vbp ps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 ; bit 4, gate from the servo
xmupsw4 ps4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; code switch
xmup5 psum vbp ps5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 ; bit 5, gate from the servo
xmupsw5 ps5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 ; code switch
cw_ns0 ns0 vss 1f
cw_ps0 ps0 vss 1f
cw_ns1 ns1 vss 1f
cw_ps1 ps1 vss 1f
cw_ns2 ns2 vss 1f
cw_ps2 ps2 vss 1f
cw_ns3 ns3 vss 1f
cw_ps3 ps3 vss 1f
cw_ns4 ns4 vss 1f
cw_ps4 ps4 vss 1f
cw_ns5 ns5 vss 1f
cw_ps5 ps5 vss 1f
xmucas psw vss psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate at vss, hides the dac drains from the switches
xmdcas nsw vcn nsum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; hides the dac drains from the switches
cw_nsw nsw vss 2f
cw_psw psw vss 2f
xcpsw psw vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 0.17 pf evens out switch charge between out and dummy
xcnsw nsw vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 0.17 pf evens out switch charge between out and dummy
* steering
xmsdo out dn nsw vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dn to out, small for little injection
xmsdd vdum dnb nsw vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dn to the dummy, same as its twin
xmsuo psw up out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; up to out, nfet as for dn so both switch alike
xmsud psw upb vdum vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; up to the dummy, same as its twin
* replica
xmrdn0 rnsum ibias rns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 ; replica bit 0, 3 units of 58 na
xmrdnsw0 rns0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; code switch
xmrdn1 rnsum ibias rns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 ; replica bit 1, 6 units of 58 na
xmrdnsw1 rns1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; code switch
xmrdn2 rnsum ibias rns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 ; replica bit 2, 12 units of 58 na
xmrdnsw2 rns2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; code switch
xmrdn3 rnsum ibias rns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=24 ; replica bit 3, 24 units of 58 na
xmrdnsw3 rns3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; code switch
xmrdn4 rnsum ibias rns4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=48 ; replica bit 4, 48 units of 58 na
xmrdnsw4 rns4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 ; code switch
xmrdn5 rnsum ibias rns5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=96 ; replica bit 5, 96 units of 58 na
xmrdnsw5 rns5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 ; code switch
xmrup0 rpsum vbp rps0 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 ; replica bit 0, gate from the servo
xmrupsw0 rps0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; code switch
xmrup1 rpsum vbp rps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 ; replica bit 1, gate from the servo
xmrupsw1 rps1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; code switch
xmrup2 rpsum vbp rps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 ; replica bit 2, gate from the servo
xmrupsw2 rps2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; code switch
xmrup3 rpsum vbp rps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 ; replica bit 3, gate from the servo
xmrupsw3 rps3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; code switch
xmrup4 rpsum vbp rps4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 ; replica bit 4, gate from the servo
xmrupsw4 rps4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; code switch
xmrup5 rpsum vbp rps5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 ; replica bit 5, gate from the servo
xmrupsw5 rps5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 ; code switch
cw_rns0 rns0 vss 1f
cw_rps0 rps0 vss 1f
cw_rns1 rns1 vss 1f
cw_rps1 rps1 vss 1f
cw_rns2 rns2 vss 1f
cw_rps2 rps2 vss 1f
cw_rns3 rns3 vss 1f
cw_rps3 rps3 vss 1f
cw_rns4 rns4 vss 1f
cw_rps4 rps4 vss 1f
cw_rns5 rns5 vss 1f
cw_rps5 rps5 vss 1f
xmrucas rpsw vss rpsum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate at vss, hides the dac drains from the switches
xmrdcas rnsw vcn rnsum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; hides the dac drains from the switches
cw_rnsw rnsw vss 2f
cw_rpsw rpsw vss 2f
xmrsd rep vdd rnsw vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; closed copy of the dn switch
xmrsu rpsw vdd rep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; closed copy of the up switch
xrrep rep vdum vss sky130_fd_pr__res_high_po_0p35 l=600 ; 600 kohm holds code 1 within 1.1% against the servo's 1 mv offset at ss cold, pole still above the servo crossover
* up gate preset
xmpre vbp ibias npre vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=117 ; preset, 117 dn units into the 144-unit diode
xmpresw npre vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=39 ; closed copy of the code switches
xmpd vbp vbp pd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=144 ; diode at the up units' density holds the up gate from power-up, 8.4 ua slews the gate line
xmpdsw pd vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 ; closed copy of the code switches
xcvbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pf against the gate caps to vdd leaves the up gate near its level after a supply ramp
* trim
xmttail ttail ibias tts vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 ; 36 units trim the diode current from 81 to 106% of 144 units
xmttsw tts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 ; closed copy of the code switches
xmt1 vbp tref ttail vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; trim into the diode, long for a wide linear range, gate at tref
xmt2 vdd strim ttail vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; trim dumped, driven by the servo, matches xmt1
xcst strim tref sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 ; 0.6 pf servo integrator against the 600 kohm replica, referred to tref so that power-up leaves the trim centred
xmtrl tref tbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 ; 2.1 ua, twice the trim pair's balanced current
xmtrd tref tref trs vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=2 ; replica of the trim pair at its balanced density
xrtr trs vss vss sky130_fd_pr__res_high_po_0p35 l=70 ; 70 kohm puts the trim tail 0.12 to 0.16 v up at every corner (10 mv at ss cold with the gate at tbias); more lifts strim and the servo offset
* servo
xmstail stail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; four up units, so that the servo waits for the preset of the up gate
xms1 sa rep stail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair, replica side
xms2 sb vdum stail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair, reference side
xmsa sa sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode, one unit so that it recovers fast from start-up
xmsb sb sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode, one unit so that it recovers fast from start-up
xmspull strim sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the trim line down
xmsc sc sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feeds the push mirror
xmsd sc sc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; push mirror diode
xmspush strim sc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pushes the trim line up
* dummy follower
xmftail ftail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 ; 2 ua tail
xmf1 fa vdum ftail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, feedback side
xmf2 fb out ftail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, out side
xmfa fa fa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage mirror
xmfb fb fa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage mirror
xmfo vdum fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 ; output sink at the density of the mirror and the source for low offset
xmfsrc vdum tbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=180 ; 12.6 ua source covers the 10.4 ua dn current of code 63
xcfc fb vdum sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 0.58 pf miller cap, phase margin with the 2 pf load
xmfcap vdd vdum vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2 pf holds vdum against switch charge
cw_nbs nbs vss 2f
cw_tbias tbias vss 3f
cw_nsum nsum vss 6f
cw_psum psum vss 6f
cw_rnsum rnsum vss 6f
cw_rpsum rpsum vss 6f
cw_rep rep vss 3f
cw_vdum vdum vss 4f
cw_vbp vbp vss 10f
cw_strim strim vss 3f
cw_npre npre vss 2f
cw_pd pd vss 2f
cw_ttail ttail vss 2f
cw_tref tref vss 3f
cw_trs trs vss 2f
cw_tts tts vss 1f
cw_vcn vcn vss 3f
cw_stail stail vss 2f
cw_sa sa vss 2f
cw_sb sb vss 2f
cw_sc sc vss 2f
cw_ftail ftail vss 2f
cw_fa fa vss 2f
cw_fb fb vss 2f
cw_cb0 cb0 vss 3f
cw_cb1 cb1 vss 3f
cw_cb2 cb2 vss 3f
cw_cb3 cb3 vss 3f
cw_cb4 cb4 vss 3f
cw_cb5 cb5 vss 3f
.ends

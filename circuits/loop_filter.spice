.subckt loop_filter vint vprop vref force sel0 sel1 sel2 ibias vdd vss
* integral capacitor
xci1 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all
xci2 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all
xci3 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all
xci4 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all
xci5 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all
xci6 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all
* proportional branch
xrp vprop vref vss sky130_fd_pr__res_high_po_0p69 l=24.36 ; 12 kohm at tt, wide for low flicker
xcp vprop vss sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 ; 1.3 pf puts the ripple pole near 10 mhz
* ladder
xrl1 vss lad1 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl2 lad1 lad2 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl3 lad2 lad3 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl4 lad3 lad4 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl5 lad4 lad5 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl6 lad5 lad6 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl7 lad6 lad7 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl8 lad7 lad8 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl9 lad8 lad9 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl10 lad9 lad10 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl11 lad10 lad11 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl12 lad11 vlo vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl13 vlo lad13 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl14 lad13 lad14 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl15 lad14 lad15 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl16 lad15 lad16 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl17 lad16 lad17 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl18 lad17 lad18 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl19 lad18 vmid vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl20 vmid lad20 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl21 lad20 lad21 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl22 lad21 lad22 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl23 lad22 lad23 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl24 lad23 lad24 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl25 lad24 lad25 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl26 lad25 vhi vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl27 vhi lad27 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl28 lad27 lad28 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl29 lad28 lad29 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl30 lad29 lad30 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl31 lad30 lad31 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl32 lad31 lad32 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl33 lad32 lad33 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl34 lad33 lad34 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl35 lad34 lad35 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl36 lad35 lad36 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl37 lad36 lad37 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl38 lad37 lad38 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl39 lad38 lad39 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl40 lad39 lad40 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl41 lad40 lad41 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl42 lad41 lad42 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl43 lad42 lad43 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl44 lad43 lad44 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl45 lad44 lad45 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl46 lad45 lad46 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl47 lad46 lad47 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl48 lad47 lad48 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl49 lad48 lad49 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl50 lad49 lad50 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl51 lad50 lad51 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl52 lad51 lad52 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl53 lad52 lad53 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl54 lad53 lad54 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl55 lad54 lad55 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl56 lad55 lad56 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl57 lad56 lad57 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl58 lad57 lad58 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl59 lad58 lad59 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl60 lad59 lad60 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl61 lad60 lad61 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl62 lad61 lad62 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl63 lad62 lad63 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl64 lad63 lad64 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl65 lad64 lad65 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl66 lad65 lad66 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl67 lad66 lad67 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl68 lad67 lad68 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl69 lad68 lad69 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl70 lad69 lad70 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl71 lad70 lad71 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
xrl72 lad71 vdd vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; ladder unit, 72 make 41 kohm
* vref follower
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; diode, 2.5 ua a unit
xmleg pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 ua into the pmos diode
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pmos diode, one unit
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 ; 20 ua tail, pair gm over the mirror's white noise
xmina oa vref tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input pair, wide for gm
xminb ob vmid tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input pair, wide for gm
xmmira oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; first stage mirror, long for low gm and 8 times the area against flicker
xmmirb ob oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmmira
xmout vref ob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 ; 70 ua sink at the source's density, short for gm at 10 mhz; the first stage's gain takes up its density step from the mirror (offset under 2 mv)
xmsrc vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28 ; 70 ua class a source covers a 50 ua load at the lowest ib_lf (56 ua at 8 ua; 22 units left 44 to 48 ua at ss)
xcc ob vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pf miller cap, larger raises rout at 10 mhz
* tap select: 000 and 111 vmid, 001 vlo, 010 vhi, 011 lad15, 100 lad17, 101 lad21, 110 lad23
xmns0 sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmps0 sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmns1 sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmps1 sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmns2 sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmps2 sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnloa slo sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnlob slo sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnloc slo sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnloa nlom1 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnlob nlom2 sel1 nlom1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnloc slo sel2 nlom2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnlo slob slo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmplo slob slo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnhia shi sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnhib shi sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnhic shi sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnhia nhim1 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnhib nhim2 sel1b nhim1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnhic shi sel2 nhim2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnhi shib shi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmphi shib shi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnt15a st15 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt15b st15 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt15c st15 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnt15a nt15m1 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt15b nt15m2 sel1b nt15m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt15c st15 sel2 nt15m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnt15 st15b st15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpt15 st15b st15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnt17a st17 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt17b st17 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt17c st17 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnt17a nt17m1 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt17b nt17m2 sel1 nt17m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt17c st17 sel2b nt17m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnt17 st17b st17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpt17 st17b st17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnt21a st21 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt21b st21 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt21c st21 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnt21a nt21m1 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt21b nt21m2 sel1 nt21m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt21c st21 sel2b nt21m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnt21 st21b st21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpt21 st21b st21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnt23a st23 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt23b st23 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnt23c st23 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnt23a nt23m1 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt23b nt23m2 sel1b nt23m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnt23c st23 sel2b nt23m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnt23 st23b st23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpt23 st23b st23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnmidaa mida slo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnmidab mida shi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnmidac mida st15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpmidaa nmidam1 slo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpmidab nmidam2 shi nmidam1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpmidac mida st15 nmidam2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnmidba midb st17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnmidbb midb st21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnmidbc midb st23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpmidba nmidbm1 st17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpmidbb nmidbm2 st21 nmidbm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpmidbc midb st23 nmidbm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnsmida smidb mida nmidn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnsmidb nmidn midb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpsmida smidb mida vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpsmidb smidb midb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnmid smid smidb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpmid smid smidb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnfrc forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpfrc forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmntlo vsel slo vlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptlo vsel slob vlo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmntmid vsel smid vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptmid vsel smidb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmnthi vsel shi vhi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmpthi vsel shib vhi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmntt15 vsel st15 lad15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptt15 vsel st15b lad15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmntt17 vsel st17 lad17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptt17 vsel st17b lad17 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmntt21 vsel st21 lad21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptt21 vsel st21b lad21 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmntt23 vsel st23 lad23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptt23 vsel st23b lad23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
* force switch
xmntfrc vint force vsel vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long channel keeps off leakage near 20 pa
xmptfrc vint forceb vsel vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long channel keeps off leakage near 20 pa
cw_vlo vlo vss 3f
cw_vmid vmid vss 4f
cw_vhi vhi vss 3f
cw_vsel vsel vss 4f
cw_pbias pbias vss 3f
cw_tail tail vss 2f
cw_oa oa vss 2f
cw_ob ob vss 3f
cw_sel0b sel0b vss 2f
cw_sel1b sel1b vss 2f
cw_sel2b sel2b vss 2f
cw_slo slo vss 2f
cw_slob slob vss 2f
cw_nlom1 nlom1 vss 1f
cw_nlom2 nlom2 vss 1f
cw_shi shi vss 2f
cw_shib shib vss 2f
cw_nhim1 nhim1 vss 1f
cw_nhim2 nhim2 vss 1f
cw_st15 st15 vss 2f
cw_st15b st15b vss 2f
cw_nt15m1 nt15m1 vss 1f
cw_nt15m2 nt15m2 vss 1f
cw_st17 st17 vss 2f
cw_st17b st17b vss 2f
cw_nt17m1 nt17m1 vss 1f
cw_nt17m2 nt17m2 vss 1f
cw_st21 st21 vss 2f
cw_st21b st21b vss 2f
cw_nt21m1 nt21m1 vss 1f
cw_nt21m2 nt21m2 vss 1f
cw_st23 st23 vss 2f
cw_st23b st23b vss 2f
cw_nt23m1 nt23m1 vss 1f
cw_nt23m2 nt23m2 vss 1f
cw_mida mida vss 1f
cw_midb midb vss 1f
cw_nmidam1 nmidam1 vss 1f
cw_nmidam2 nmidam2 vss 1f
cw_nmidbm1 nmidbm1 vss 1f
cw_nmidbm2 nmidbm2 vss 1f
cw_nmidn nmidn vss 1f
cw_smid smid vss 2f
cw_smidb smidb vss 2f
cw_forceb forceb vss 3f
cw_lad1 lad1 vss 1f
cw_lad2 lad2 vss 1f
cw_lad3 lad3 vss 1f
cw_lad4 lad4 vss 1f
cw_lad5 lad5 vss 1f
cw_lad6 lad6 vss 1f
cw_lad7 lad7 vss 1f
cw_lad8 lad8 vss 1f
cw_lad9 lad9 vss 1f
cw_lad10 lad10 vss 1f
cw_lad11 lad11 vss 1f
cw_lad13 lad13 vss 1f
cw_lad14 lad14 vss 1f
cw_lad15 lad15 vss 1f
cw_lad16 lad16 vss 1f
cw_lad17 lad17 vss 1f
cw_lad18 lad18 vss 1f
cw_lad20 lad20 vss 1f
cw_lad21 lad21 vss 1f
cw_lad22 lad22 vss 1f
cw_lad23 lad23 vss 1f
cw_lad24 lad24 vss 1f
cw_lad25 lad25 vss 1f
cw_lad27 lad27 vss 1f
cw_lad28 lad28 vss 1f
cw_lad29 lad29 vss 1f
cw_lad30 lad30 vss 1f
cw_lad31 lad31 vss 1f
cw_lad32 lad32 vss 1f
cw_lad33 lad33 vss 1f
cw_lad34 lad34 vss 1f
cw_lad35 lad35 vss 1f
cw_lad36 lad36 vss 1f
cw_lad37 lad37 vss 1f
cw_lad38 lad38 vss 1f
cw_lad39 lad39 vss 1f
cw_lad40 lad40 vss 1f
cw_lad41 lad41 vss 1f
cw_lad42 lad42 vss 1f
cw_lad43 lad43 vss 1f
cw_lad44 lad44 vss 1f
cw_lad45 lad45 vss 1f
cw_lad46 lad46 vss 1f
cw_lad47 lad47 vss 1f
cw_lad48 lad48 vss 1f
cw_lad49 lad49 vss 1f
cw_lad50 lad50 vss 1f
cw_lad51 lad51 vss 1f
cw_lad52 lad52 vss 1f
cw_lad53 lad53 vss 1f
cw_lad54 lad54 vss 1f
cw_lad55 lad55 vss 1f
cw_lad56 lad56 vss 1f
cw_lad57 lad57 vss 1f
cw_lad58 lad58 vss 1f
cw_lad59 lad59 vss 1f
cw_lad60 lad60 vss 1f
cw_lad61 lad61 vss 1f
cw_lad62 lad62 vss 1f
cw_lad63 lad63 vss 1f
cw_lad64 lad64 vss 1f
cw_lad65 lad65 vss 1f
cw_lad66 lad66 vss 1f
cw_lad67 lad67 vss 1f
cw_lad68 lad68 vss 1f
cw_lad69 lad69 vss 1f
cw_lad70 lad70 vss 1f
cw_lad71 lad71 vss 1f
.ends

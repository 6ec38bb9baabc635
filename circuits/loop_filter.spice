.subckt loop_filter vint vprop vref force sel0 sel1 ibias vdd vss
* integral capacitor
xci1 vint vdd sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all, returned to vdd so that vint keeps its drop below vdd
xci2 vint vdd sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all, returned to vdd so that vint keeps its drop below vdd
xci3 vint vdd sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all, returned to vdd so that vint keeps its drop below vdd
xci4 vint vdd sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all, returned to vdd so that vint keeps its drop below vdd
xci5 vint vdd sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all, returned to vdd so that vint keeps its drop below vdd
xci6 vint vdd sky130_fd_pr__cap_mim_m3_1 w=30.13 l=30.13 ; one of six 1.83 pf units, 11 pf in all, returned to vdd so that vint keeps its drop below vdd
* proportional branch
xrp vprop vref vss sky130_fd_pr__res_high_po_0p69 l=24.36 ; 12 kohm at tt, wide for low flicker
xcp vprop vdd sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 ; 1.3 pf puts the ripple pole near 10 mhz, returned to vdd as ci
* window string, fixed drops below vdd from a mirror of the bias unit
xrw1 vdd win1 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw2 win1 win2 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw3 win2 win3 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw4 win3 win4 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw5 win4 win5 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw6 win5 win6 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw7 win6 win7 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw8 win7 win8 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw9 win8 win9 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw10 win9 win10 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw11 win10 win11 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw12 win11 win12 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw13 win12 win13 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw14 win13 win14 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw15 win14 win15 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw16 win15 win16 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw17 win16 win17 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw18 win17 win18 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw19 win18 win19 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw20 win19 vhi vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw21 vhi win21 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw22 win21 win22 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw23 win22 vmid vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw24 vmid win24 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw25 win24 win25 vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xrw26 win25 vlo vss sky130_fd_pr__res_high_po_2p85 l=3.8 ; string unit, 26 make 1.5 v at 105 ua
xmwin vlo ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=42 ; 105 ua string sink, 2.5 ua a unit keeps vdsat near 0.1 v for vlo at 0.21 v
* vref follower
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; diode, 2.5 ua a unit
xmleg pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 ua into the pmos diode
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pmos diode, one unit
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 ; 20 ua tail, pair gm over the mirror's white noise
xmina oa vref tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input pair, wide for gm
xminb ob vmid tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; input pair, wide for gm
xmmira oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; first stage mirror, long for low gm and 8 times the area against flicker
xmmirb ob oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmmira
xmout vref ob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 ; 55 ua sink, short for gm at 10 mhz; the first stage's gain takes up its density step from the mirror (offset under 2 mv)
xmsrc vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22 ; 55 ua class a source covers a 50 ua load
xcc ob vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pf miller cap, larger raises rout at 10 mhz
* tap select
xmns0 sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmps0 sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmns1 sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmps1 sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnloa slo sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnlob slo sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnloa nlom sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnlob slo sel1 nlom vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnhia shi sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnhib shi sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnhia nhim sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnhib shi sel1b nhim vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnnmida smid slo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmnnmidb smid shi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpnmida nmidm slo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmpnmidb smid shi nmidm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnlo slob slo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmplo slob slo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnhi shib shi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmphi shib shi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnmid smidb smid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpmid smidb smid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmnfrc forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, minimum size
xmpfrc forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static logic, minimum size
xmntlo vsel slo vlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptlo vsel slob vlo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmntmid vsel smid vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmptmid vsel smidb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
xmnthi vsel shi vhi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap mux, small against the ladder
xmpthi vsel shib vhi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tap mux, small against the ladder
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
cw_slo slo vss 2f
cw_shi shi vss 2f
cw_smid smid vss 2f
cw_slob slob vss 2f
cw_shib shib vss 2f
cw_smidb smidb vss 2f
cw_forceb forceb vss 3f
cw_nlom nlom vss 1f
cw_nhim nhim vss 1f
cw_nmidm nmidm vss 1f
cw_win1 win1 vss 1f
cw_win2 win2 vss 1f
cw_win3 win3 vss 1f
cw_win4 win4 vss 1f
cw_win5 win5 vss 1f
cw_win6 win6 vss 1f
cw_win7 win7 vss 1f
cw_win8 win8 vss 1f
cw_win9 win9 vss 1f
cw_win10 win10 vss 1f
cw_win11 win11 vss 1f
cw_win12 win12 vss 1f
cw_win13 win13 vss 1f
cw_win14 win14 vss 1f
cw_win15 win15 vss 1f
cw_win16 win16 vss 1f
cw_win17 win17 vss 1f
cw_win18 win18 vss 1f
cw_win19 win19 vss 1f
cw_win21 win21 vss 1f
cw_win22 win22 vss 1f
cw_win24 win24 vss 1f
cw_win25 win25 vss 1f
.ends

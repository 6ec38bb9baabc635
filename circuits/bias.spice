.subckt bias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd vss
* ladder, tap at 0.4 vdd
xrl0 vdd l4 vss sky130_fd_pr__res_high_po_0p69 l=75 ; ladder unit, 36 kohm, 10 ua at 1.8 v
xrl1 l4 l3 vss sky130_fd_pr__res_high_po_0p69 l=75 ; same unit for the ratio
xrl2 l3 tap vss sky130_fd_pr__res_high_po_0p69 l=75 ; same unit for the ratio
xrl3 tap l1 vss sky130_fd_pr__res_high_po_0p69 l=75 ; same unit for the ratio
xrl4 l1 vss vss sky130_fd_pr__res_high_po_0p69 l=75 ; same unit for the ratio

* reference, tap voltage over two units
xrr0 rtop rmid vss sky130_fd_pr__res_high_po_0p69 l=75 ; two ladder units, 10 ua at the tap voltage
xrr1 rmid vss vss sky130_fd_pr__res_high_po_0p69 l=75 ; second unit
xm0 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device, unit of every output, long for matching and rout

* output mirrors, 10 ua units
xmvco0 ib_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units for 40 ua
xmvco1 ib_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; repeated unit
xmvco2 ib_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; repeated unit
xmvco3 ib_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; repeated unit
xmbuf0 ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 units for 20 ua
xmbuf1 ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; repeated unit
xmcpp0 ib_cpp pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit for 10 ua
xmcpi0 ib_cpi pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit for 10 ua
xmlf0 ib_lf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit for 10 ua

* error amplifier
xmt ts pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, one unit
xma da rtop ts vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pair for headroom at a 0.7 v input, wide and long for offset
xmb pg tap ts vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xma
xmc da da vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror load, long for gain
xmd pg da vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xmc
xcc pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; dominant pole on the gate line, about 1.8 pf, holds vsg against supply steps

* start-up
xsu ts vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; trickle of about 1 ua keeps the amplifier biased at zero current
xkp su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up of the kick node
xkn su rtop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clears the kick once rtop is up, strong against xkp at ff_cold
xkd pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kick, pulls the gate line down while rtop is low

* wiring
cw_l4 l4 vss 3f
cw_l3 l3 vss 3f
cw_tap tap vss 3f
cw_l1 l1 vss 3f
cw_rtop rtop vss 3f
cw_rmid rmid vss 2f
cw_pg pg vss 10f
cw_ts ts vss 2f
cw_da da vss 2f
cw_su su vss 2f
.ends bias

.subckt bias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd vss
* bandgap core
xm0 a pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device of branch a, unit of every output, long for matching and rout
xm1 b pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device of branch b, equal to xm0
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one pnp
xr1a a vss vss sky130_fd_pr__res_high_po_0p69 l=304 ; shunt, vbe over r1 is the falling part of the unit
xr0 b e8 vss sky130_fd_pr__res_high_po_0p69 l=25.7 ; dvbe over r0 is the rising part, r1/r0 sets a flat drop over temperature
xq2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 ; eight pnp for the dvbe
xr1b b vss vss sky130_fd_pr__res_high_po_0p69 l=274 ; shunt, 10% below xr1a so that below the pnp turn-on the amplifier sees a above b and raises the current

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

* gate line, a diode driven by the amplifier's nmos so the amplifier output need not follow vdd
xmp pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode of the gate line, equal to the units
xmn pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the unit current from the amplifier output
xcn ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; dominant pole at the amplifier output, about 1.8 pf

* error amplifier
xmt ts pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, one unit
xma da a ts vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pair for headroom at a 0.5 to 0.85 v input, wide and long for offset
xmb ng b ts vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xma
xmc da da vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror load, long for gain
xmd ng da vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xmc
xcc pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pf holds vsg against supply steps, small against the output pole

* start-up
xsu ts vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; trickle of about 1 ua keeps the amplifier biased at zero current
xkp su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up of the kick node
xkn su a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 ; clears the kick once branch a carries current, lvt so that 0.54 v of vbe at 125 c holds su low against xkp
xkd pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kick, pulls the gate line down while branch a is low

* wiring
cw_a a vss 4f
cw_b b vss 4f
cw_e8 e8 vss 3f
cw_pg pg vss 10f
cw_ng ng vss 3f
cw_ts ts vss 2f
cw_da da vss 2f
cw_su su vss 2f
.ends bias

* nutclk loop on transistors
.include /tmp/cpuloop/sscold/header.spice
.include /tmp/c2/build/signoff/nutclk/spec/loop/ss_hot/merged.spice
.include /work/wt/bandwait/circuits/nutclk.spice
vsupply vdd 0 {vdd}
vauxiliary vaux 0 {vdd}
* reference with 100 ps edges through a kit buffer
vrefsource refs 0 pulse(0 1.71 1e-09 100p 100p 9.9e-09 2e-08)
rrefsource refs refin 50
xrefbuffer refin 0 0 vaux vaux ref_clk sky130_fd_sc_hd__buf_4
* pfd enable and divider reset through kit buffers
venable ens 0 pulse(0 0 6e-08 100p 100p 1 2)
renable ens enin 50
xenable enin 0 0 vaux vaux en sky130_fd_sc_hd__buf_2
vreset rsts 0 pulse(1.71 0 5n 100p 100p 1 2)
rreset rsts rstin 50
xreset rstin 0 0 vaux vaux div_rst sky130_fd_sc_hd__buf_2
rb0 bs0 b0 1k
vb0 bs0 0 0
rb1 bs1 b1 1k
vb1 bs1 0 1.71
rb2 bs2 b2 1k
vb2 bs2 0 0
rb3 bs3 b3 1k
vb3 bs3 0 1.71
rc0 cs0 c0 1k
vc0 cs0 0 1.71
rc1 cs1 c1 1k
vc1 cs1 0 0
rc2 cs2 c2 1k
vc2 cs2 0 1.71
rc3 cs3 c3 1k
vc3 cs3 0 1.71
rc4 cs4 c4 1k
vc4 cs4 0 1.71
rc5 cs5 c5 1k
vc5 cs5 0 1.71
rn0 ns0 nsel0 1k
vn0 ns0 0 0
rn1 ns1 nsel1 1k
vn1 ns1 0 0
rn2 ns2 nsel2 1k
vn2 ns2 0 1.71
rf fs force 1k
vf fs 0 0
rs0 ss0 sel0 1k
vs0 ss0 0 0
rs1 ss1 sel1 1k
vs1 ss1 0 0
xdut ref_clk en force sel0 sel1 0 b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 nsel0 nsel1 nsel2 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out phase_ok pre vdd 0 nutclk
xl0a clk0 0 0 vaux vaux o0a sky130_fd_sc_hd__inv_4
xl0b clk0 0 0 vaux vaux o0b sky130_fd_sc_hd__inv_4
cl0 clk0 0 5f
xl1a clk1 0 0 vaux vaux o1a sky130_fd_sc_hd__inv_4
xl1b clk1 0 0 vaux vaux o1b sky130_fd_sc_hd__inv_4
cl1 clk1 0 5f
xl2a clk2 0 0 vaux vaux o2a sky130_fd_sc_hd__inv_4
xl2b clk2 0 0 vaux vaux o2b sky130_fd_sc_hd__inv_4
cl2 clk2 0 5f
xl3a clk3 0 0 vaux vaux o3a sky130_fd_sc_hd__inv_4
xl3b clk3 0 0 vaux vaux o3b sky130_fd_sc_hd__inv_4
cl3 clk3 0 5f
xl4a clk4 0 0 vaux vaux o4a sky130_fd_sc_hd__inv_4
xl4b clk4 0 0 vaux vaux o4b sky130_fd_sc_hd__inv_4
cl4 clk4 0 5f
xl5a clk5 0 0 vaux vaux o5a sky130_fd_sc_hd__inv_4
xl5b clk5 0 0 vaux vaux o5b sky130_fd_sc_hd__inv_4
cl5 clk5 0 5f
xl6a clk6 0 0 vaux vaux o6a sky130_fd_sc_hd__inv_4
xl6b clk6 0 0 vaux vaux o6b sky130_fd_sc_hd__inv_4
cl6 clk6 0 5f
xl7a clk7 0 0 vaux vaux o7a sky130_fd_sc_hd__inv_4
xl7b clk7 0 0 vaux vaux o7b sky130_fd_sc_hd__inv_4
cl7 clk7 0 5f
.ic v(xdut.vint)=0.475 v(xdut.vprop)=0.45144
.ic v(xdut.xpre.a1)=1.71 v(xdut.xpre.a2)=0
.options method=trap klu
.save v(ref_clk) v(div_out) i(vsupply) v(xdut.vint) v(xdut.vprop) v(clk0)
.control
set num_threads=1
set numdgt=12
tran 3.472e-11 2e-09
let preset_check0 = v(xdut.vint)[0]
echo "preset_check0 = $&preset_check0"
let preset_check1 = v(xdut.vprop)[0]
echo "preset_check1 = $&preset_check1"
wrdata loop.txt v(ref_clk) v(div_out) i(vsupply) v(xdut.vint) v(xdut.vprop) v(clk0)
.endc
.end

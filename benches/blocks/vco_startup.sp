vco tail bias settling after a supply ramp and after a band step, band 4 to 12, vint and vprop at vmid
.include kit.spice
.include cells.spice

.param ramp=1u
.param step_time=4u
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vint vint 0 {0.264*vdd}
vprop vprop 0 {0.264*vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vb3 b3 0 pwl(0 0 {step_time} 0 {step_time+100p} {vdd})

xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd 0 vco
xbuf p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf vdd 0 cml2cmos

* phase loads, two inv_4 and 5 fF each
xl0a clk0 0 0 vdd vdd o0a sky130_fd_sc_hd__inv_4
xl0b clk0 0 0 vdd vdd o0b sky130_fd_sc_hd__inv_4
xl1a clk1 0 0 vdd vdd o1a sky130_fd_sc_hd__inv_4
xl1b clk1 0 0 vdd vdd o1b sky130_fd_sc_hd__inv_4
xl2a clk2 0 0 vdd vdd o2a sky130_fd_sc_hd__inv_4
xl2b clk2 0 0 vdd vdd o2b sky130_fd_sc_hd__inv_4
xl3a clk3 0 0 vdd vdd o3a sky130_fd_sc_hd__inv_4
xl3b clk3 0 0 vdd vdd o3b sky130_fd_sc_hd__inv_4
xl4a clk4 0 0 vdd vdd o4a sky130_fd_sc_hd__inv_4
xl4b clk4 0 0 vdd vdd o4b sky130_fd_sc_hd__inv_4
xl5a clk5 0 0 vdd vdd o5a sky130_fd_sc_hd__inv_4
xl5b clk5 0 0 vdd vdd o5b sky130_fd_sc_hd__inv_4
xl6a clk6 0 0 vdd vdd o6a sky130_fd_sc_hd__inv_4
xl6b clk6 0 0 vdd vdd o6b sky130_fd_sc_hd__inv_4
xl7a clk7 0 0 vdd vdd o7a sky130_fd_sc_hd__inv_4
xl7b clk7 0 0 vdd vdd o7b sky130_fd_sc_hd__inv_4
cl0 clk0 0 5f
cl1 clk1 0 5f
cl2 clk2 0 5f
cl3 clk3 0 5f
cl4 clk4 0 5f
cl5 clk5 0 5f
cl6 clk6 0 5f
cl7 clk7 0 5f
xldiv clkdiv 0 0 vdd vdd odiv sky130_fd_sc_hd__inv_4
cldiv clkdiv 0 5f

* the other bias outputs feed nmos diodes as in the loop
xdcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdlf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* the tail gate line is averaged over about 2 ns by an ideal probe, since the ring's edges couple
* into it through the tail overlap capacitance
bline line 0 v = v(ib_vco)
rline line mean 2k
cline mean 0 1p

.ic v(p0)=0 v(n0)=0
.options method=trap
.control
set num_threads=1
tran 25p 6u 0 25p
meas tran vfinal_ramp avg v(mean) from=3.5u to=4u
meas tran vfinal_step avg v(mean) from=5.5u to=6u
let ramp_end = 1u
let step_at = 4u

* one per cent of the tail current as a gate voltage, from the gm and current of a base tail unit
op
let gm = @m.xvco.xc0.xt1.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xvco.xc0.xt1.msky130_fd_pr__nfet_01v8[id]
let tolerance = 0.01 * id / gm
let id_ua = id * 1e6
let tolerance_mv = tolerance * 1e3
echo "tail_unit_ua = $&id_ua"
echo "tail_tolerance_mv = $&tolerance_mv"
setplot tran1
let tolerance = op1.tolerance
let error_ramp = abs(v(mean) - vfinal_ramp) / tolerance
meas tran settled_ramp when error_ramp=1 fall=last from=0 to=4u
let error_step = abs(v(mean) - vfinal_step) / tolerance
meas tran settled_step when error_step=1 fall=last from=4u to=6u
let bias_settle_ramp_us = (settled_ramp - 1u) * 1e6
let bias_settle_band_ns = (settled_step - 4u) * 1e9
echo "bias_settle_ramp_us = $&bias_settle_ramp_us"
echo "bias_settle_band_ns = $&bias_settle_band_ns"
wrdata startup.txt v(ib_vco) v(mean) i(vsupply)
.endc
.end

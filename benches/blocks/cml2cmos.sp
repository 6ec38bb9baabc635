cml2cmos bank at 800 MHz, ring nodes from pulse sources through 1 kohm
.include kit.spice
.include cells.spice

.param swing=0.7 per=1.25n edge=150p
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* bias block feeds the bank, other outputs into diode loads
xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vddb 0 bias
xib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
xib_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xib_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xib_lf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* ring nodes, p_k rises at per/4 + k per/8
vsp0 sp0 0 pulse({vdd-swing} {vdd} 0.31250n {edge} {edge} 475.0p {per})
vsn0 sn0 0 pulse({vdd} {vdd-swing} 0.31250n {edge} {edge} 475.0p {per})
rp0 sp0 p0 1k
rn0 sn0 n0 1k
vsp1 sp1 0 pulse({vdd-swing} {vdd} 0.46875n {edge} {edge} 475.0p {per})
vsn1 sn1 0 pulse({vdd} {vdd-swing} 0.46875n {edge} {edge} 475.0p {per})
rp1 sp1 p1 1k
rn1 sn1 n1 1k
vsp2 sp2 0 pulse({vdd-swing} {vdd} 0.62500n {edge} {edge} 475.0p {per})
vsn2 sn2 0 pulse({vdd} {vdd-swing} 0.62500n {edge} {edge} 475.0p {per})
rp2 sp2 p2 1k
rn2 sn2 n2 1k
vsp3 sp3 0 pulse({vdd-swing} {vdd} 0.78125n {edge} {edge} 475.0p {per})
vsn3 sn3 0 pulse({vdd} {vdd-swing} 0.78125n {edge} {edge} 475.0p {per})
rp3 sp3 p3 1k
rn3 sn3 n3 1k

xbank p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf vdd 0 cml2cmos

* loads: two inv_4 and 5 fF a phase, prescaler input on clkdiv
xla0 clk0 0 0 vdd vdd ya0 sky130_fd_sc_hd__inv_4
xlb0 clk0 0 0 vdd vdd yb0 sky130_fd_sc_hd__inv_4
cl0 clk0 0 5f
xla1 clk1 0 0 vdd vdd ya1 sky130_fd_sc_hd__inv_4
xlb1 clk1 0 0 vdd vdd yb1 sky130_fd_sc_hd__inv_4
cl1 clk1 0 5f
xla2 clk2 0 0 vdd vdd ya2 sky130_fd_sc_hd__inv_4
xlb2 clk2 0 0 vdd vdd yb2 sky130_fd_sc_hd__inv_4
cl2 clk2 0 5f
xla3 clk3 0 0 vdd vdd ya3 sky130_fd_sc_hd__inv_4
xlb3 clk3 0 0 vdd vdd yb3 sky130_fd_sc_hd__inv_4
cl3 clk3 0 5f
xla4 clk4 0 0 vdd vdd ya4 sky130_fd_sc_hd__inv_4
xlb4 clk4 0 0 vdd vdd yb4 sky130_fd_sc_hd__inv_4
cl4 clk4 0 5f
xla5 clk5 0 0 vdd vdd ya5 sky130_fd_sc_hd__inv_4
xlb5 clk5 0 0 vdd vdd yb5 sky130_fd_sc_hd__inv_4
cl5 clk5 0 5f
xla6 clk6 0 0 vdd vdd ya6 sky130_fd_sc_hd__inv_4
xlb6 clk6 0 0 vdd vdd yb6 sky130_fd_sc_hd__inv_4
cl6 clk6 0 5f
xla7 clk7 0 0 vdd vdd ya7 sky130_fd_sc_hd__inv_4
xlb7 clk7 0 0 vdd vdd yb7 sky130_fd_sc_hd__inv_4
cl7 clk7 0 5f
xldiv clkdiv 0 0 vdd vdd ydiv sky130_fd_sc_hd__inv_2
cldiv clkdiv 0 5f

.options method=trap
.control
set num_threads=1
tran 1p 12.5n
let t0 = 8*1.25n + 1.25n/4 + 75p
meas tran tr0 when v(clk0)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 0*1.25n/8}
meas tran tr1 when v(clk1)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 1*1.25n/8}
meas tran tr2 when v(clk2)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 2*1.25n/8}
meas tran tr3 when v(clk3)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 3*1.25n/8}
meas tran tr4 when v(clk4)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 4*1.25n/8}
meas tran tr5 when v(clk5)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 5*1.25n/8}
meas tran tr6 when v(clk6)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 6*1.25n/8}
meas tran tr7 when v(clk7)={vdd/2} rise=1 td={8*1.25n + 1.25n/4 + 7*1.25n/8}
meas tran tf0 when v(clk0)={vdd/2} fall=1 td={8*1.25n + 1.25n/4}
meas tran tdr0 when v(clkdiv)={vdd/2} rise=1 td={8*1.25n + 1.25n/4}
meas tran tfd0 when v(clkdiv)={vdd/2} fall=1 td={8*1.25n + 1.25n/4}
meas tran t20 when v(clk0)={0.2*vdd} rise=1 td={8*1.25n + 1.25n/4}
meas tran t80 when v(clk0)={0.8*vdd} rise=1 td={8*1.25n + 1.25n/4}
meas tran ibank avg i(vdd) from=7.5n to=12.5n
meas tran vsup avg v(vdd) from=7.5n to=12.5n
meas tran vdiode avg v(ib_buf) from=7.5n to=12.5n
meas tran qp0 integ i(vsp0) from={8*1.25n} to={8*1.25n + 1.25n/2}
meas tran qp1 integ i(vsp1) from={8*1.25n + 1.25n/8} to={8*1.25n + 1.25n/8 + 1.25n/2}
let delay_rise_ps = (tr0 - t0)*1e12
let delay_fall_ps = (tf0 - t0 - 625p)*1e12
let duty_pct = (tf0 - tr0)/1.25n*100
let duty_div_pct = (tfd0 - tdr0)/1.25n*100
let rise_time_ps = (t80 - t20)*1e12
let bank_power_uw = -ibank*vsup*1e6
let bank_current_ma = -ibank*1e3
let power_per_phase_uw = bank_power_uw/9
let cin_p0_ff = abs(qp0)/0.7*1e15
let cin_p1_ff = abs(qp1)/0.7*1e15
let clkdiv_delay_ps = (tdr0 - t0)*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_div_pct = $&duty_div_pct"
echo "rise_time_ps = $&rise_time_ps"
echo "clkdiv_delay_ps = $&clkdiv_delay_ps"
let skew1_ps = (tr1 - tr0 - 1*1.25n/8)*1e12
echo "skew1_ps = $&skew1_ps"
let skew2_ps = (tr2 - tr0 - 2*1.25n/8)*1e12
echo "skew2_ps = $&skew2_ps"
let skew3_ps = (tr3 - tr0 - 3*1.25n/8)*1e12
echo "skew3_ps = $&skew3_ps"
let skew4_ps = (tr4 - tr0 - 4*1.25n/8)*1e12
echo "skew4_ps = $&skew4_ps"
let skew5_ps = (tr5 - tr0 - 5*1.25n/8)*1e12
echo "skew5_ps = $&skew5_ps"
let skew6_ps = (tr6 - tr0 - 6*1.25n/8)*1e12
echo "skew6_ps = $&skew6_ps"
let skew7_ps = (tr7 - tr0 - 7*1.25n/8)*1e12
echo "skew7_ps = $&skew7_ps"
echo "bank_power_uw = $&bank_power_uw"
echo "bank_current_ma = $&bank_current_ma"
echo "power_per_phase_uw = $&power_per_phase_uw"
echo "ibias_v = $&vdiode"
echo "cin_p0_ff = $&cin_p0_ff"
echo "cin_p1_ff = $&cin_p1_ff"
.endc
.end

vco frequency settling after band steps, band a to b at 100 ns and back at 350 ns, filter forced to vmid
.include kit.spice
.include cells.spice

.param band_a=7 band_b=8 step=20p edge=100p
.param t_first=100n t_second=350n t_stop=600n
.csparam step = {step}
.csparam t_stop = {t_stop}
vsupply vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vlogic vdd_logic 0 {vdd}

* band bits from kit buffers, as from the band register
vs0 s0 0 pwl(0 {vdd*(band_a%2)} {t_first} {vdd*(band_a%2)} {t_first+edge} {vdd*(band_b%2)} {t_second} {vdd*(band_b%2)} {t_second+edge} {vdd*(band_a%2)})
vs1 s1 0 pwl(0 {vdd*(floor(band_a/2)%2)} {t_first} {vdd*(floor(band_a/2)%2)} {t_first+edge} {vdd*(floor(band_b/2)%2)} {t_second} {vdd*(floor(band_b/2)%2)} {t_second+edge} {vdd*(floor(band_a/2)%2)})
vs2 s2 0 pwl(0 {vdd*(floor(band_a/4)%2)} {t_first} {vdd*(floor(band_a/4)%2)} {t_first+edge} {vdd*(floor(band_b/4)%2)} {t_second} {vdd*(floor(band_b/4)%2)} {t_second+edge} {vdd*(floor(band_a/4)%2)})
vs3 s3 0 pwl(0 {vdd*(floor(band_a/8)%2)} {t_first} {vdd*(floor(band_a/8)%2)} {t_first+edge} {vdd*(floor(band_b/8)%2)} {t_second} {vdd*(floor(band_b/8)%2)} {t_second+edge} {vdd*(floor(band_a/8)%2)})
xbb0 s0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__buf_2
xbb1 s1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__buf_2
xbb2 s2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__buf_2
xbb3 s3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__buf_2
cw_b0 b0 0 10f
cw_b1 b1 0 10f
cw_b2 b2 0 10f
cw_b3 b3 0 10f

* loop filter forced to vmid as during band search, pumps idle
vforce force 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
xlf vint vprop vref force sel0 sel1 0 ib_lf vdd 0 loop_filter
cw_vint vint 0 10f
cw_vprop vprop 0 10f

xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd_ring 0 vco
xbuf p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf vdd 0 cml2cmos
cw_ib_vco ib_vco 0 20f

* phase loads, two inv_4 and 5 fF each, prescaler on clkdiv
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
xpre clkdiv mc pre vdd 0 div_tspc
vmc mc 0 0
cw_clkdiv clkdiv 0 8f
cw_pre pre 0 5f

* the other bias outputs feed nmos diodes as in the loop
xdcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.ic v(p0)={vdd} v(n0)={vdd-0.6}
.options method=trap
.control
set num_threads=1
tran $&step $&t_stop 0 $&step
let diff = v(p0)-v(n0)
wrdata band.txt diff v(b0) v(b1) v(b2) v(b3) v(vint) v(vprop)
let common = (v(p0)+v(n0))/2
wrdata bias.txt v(ib_vco) v(xbias.pg) v(ib_buf) common
.endc
.end

vco with buffers and bias, one band, vint and vprop at vmid
.include kit.spice
.include cells.spice

.param band=4
vsupply vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vint vint 0 {vdd-1.327}
vprop vprop 0 {vdd-1.327}
vb0 b0 0 {vdd*(band%2)}
vb1 b1 0 {vdd*(floor(band/2)%2)}
vb2 b2 0 {vdd*(floor(band/4)%2)}
vb3 b3 0 {vdd*(floor(band/8)%2)}

xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd_ring 0 vco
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

.ic v(p0)={vdd} v(n0)={vdd-0.6}
.options method=trap
.control
set num_threads=1
tran 20p 45n 0 20p
let diff = v(p0)-v(n0)
meas tran first when diff=0 rise=6
meas tran last when diff=0 rise=16
meas tran swing pp v(p0) from=12n to=45n
meas tran ring avg i(vring) from=12n to=45n
meas tran supply avg v(vdd_ring) from=12n to=45n
let f_mhz = 10/(last-first)/1e6
let swing_mv = swing*1e3
let ring_mw = -ring*supply*1e3
print f_mhz swing_mv ring_mw
.endc
.end

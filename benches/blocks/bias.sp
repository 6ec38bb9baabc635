bias block: output currents, compliance over 0.4 to 1.0 v, start-up on a supply ramp
.include kit.spice
.include cells.spice

.param vout=0.7
vdd vdd 0 pwl(0 0 1u {vdd})
vdc vdc 0 {vdd}
vo vo 0 {vout}

* outputs into the consumers' nmos diodes
xb ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
vmvco ib_vco dvco 0
vmbuf ib_buf dbuf 0
vmcpp ib_cpp dcpp 0
vmcpi ib_cpi dcpi 0
vmlf ib_lf dlf 0
xdvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdcpp dcpp dcpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi dcpi dcpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlf dlf dlf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* same mirror held at a swept voltage
xc cvco cbuf ccpp ccpi clf vdc 0 bias
vcvco cvco vo 0
vcbuf cbuf vo 0
vccpp ccpp vo 0
vccpi ccpi vo 0
vcclf clf vo 0

.options method=trap
.control
set num_threads=1
tran 2n 3u
meas tran ivco avg i(vmvco) from=2.8u to=3u
meas tran ibuf avg i(vmbuf) from=2.8u to=3u
meas tran icpp avg i(vmcpp) from=2.8u to=3u
meas tran icpi avg i(vmcpi) from=2.8u to=3u
meas tran ilf avg i(vmlf) from=2.8u to=3u
meas tran vvco avg v(ib_vco) from=2.8u to=3u
meas tran vbuf avg v(ib_buf) from=2.8u to=3u
meas tran idd avg i(vdd) from=2.8u to=3u
meas tran vsup avg v(vdd) from=2.8u to=3u
meas tran t_settle when i(vmvco)={0.9*ivco} rise=1
let ib_vco_ua = ivco*1e6
let ib_buf_ua = ibuf*1e6
let ib_cpp_ua = icpp*1e6
let ib_cpi_ua = icpi*1e6
let ib_lf_ua = ilf*1e6
let v_ib_vco = vvco
let v_ib_buf = vbuf
let startup_90pct_us = t_settle*1e6
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_cpp_ua = $&ib_cpp_ua"
echo "ib_cpi_ua = $&ib_cpi_ua"
echo "ib_lf_ua = $&ib_lf_ua"
echo "v_ib_vco = $&v_ib_vco"
echo "v_ib_buf = $&v_ib_buf"
let power_uw = -idd*vsup*1e6
echo "startup_90pct_us = $&startup_90pct_us"
echo "power_uw = $&power_uw"
dc vo 0.4 1.0 0.6
let dvco_pct = (i(vcvco)[1]/i(vcvco)[0] - 1)*100
let dbuf_pct = (i(vcbuf)[1]/i(vcbuf)[0] - 1)*100
let dcpp_pct = (i(vccpp)[1]/i(vccpp)[0] - 1)*100
let dcpi_pct = (i(vccpi)[1]/i(vccpi)[0] - 1)*100
let dlf_pct = (i(vcclf)[1]/i(vcclf)[0] - 1)*100
echo "ib_vco_change_0v4_to_1v0_pct = $&dvco_pct"
echo "ib_buf_change_0v4_to_1v0_pct = $&dbuf_pct"
echo "ib_cpp_change_0v4_to_1v0_pct = $&dcpp_pct"
echo "ib_cpi_change_0v4_to_1v0_pct = $&dcpi_pct"
echo "ib_lf_change_0v4_to_1v0_pct = $&dlf_pct"
.endc
.end

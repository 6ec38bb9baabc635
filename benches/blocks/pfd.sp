pfd reset overlap, output edges and charge per cycle into both pumps and the filter
.include kit.spice
.include cells.spice
.options method=trap

.param offset=0
vsup vdd 0 {vdd}
vpsup vddp 0 {vdd}
vbsup vddb 0 {vdd}

* reference and divider from 100 ps edges through kit buffers, en released after two cycles
vrs rs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vds ds 0 pulse(0 {vdd} {5n+offset} 100p 100p 9.9n 20n)
xbr rs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbd ds 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
ven ens 0 pwl(0 0 40n 0 40.1n {vdd})
xbe ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xp ref div en up upb dn dnb vddp 0 pfd
xw ref div win vdd 0 phase_window
cw_win win 0 10f

* both pumps at code 33 into the loop filter
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
xbias bvco bbuf ibp ibi ibl vddb 0 bias
xdvco bvco bvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdbuf bbuf bbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xcpp up upb dn dnb c0 c1 c2 c3 c4 c5 op vref ibp vdd 0 cp_prop
xcpi up upb dn dnb c0 c1 c2 c3 c4 c5 oi ibi vdd 0 cp_int
vmp op vprop 0
vmi oi vint 0
xlf vint vprop vref 0 0 0 0 ibl vdd 0 loop_filter
.ic v(vint)={0.264*vdd}

.control
set num_threads=1
set first = 1
foreach off 0 -1n 1n
  alterparam offset = $off
  reset
  tran 5p 205n
  let vh = v(vdd)[0] / 2
  set vh = "$&vh"
  meas tran q_prop integ i(vmp) from=123n to=203n
  meas tran q_int integ i(vmi) from=123n to=203n
  let qp = q_prop / 4 * 1e15
  let qi = q_int / 4 * 1e15
  if $first = 1
    set lbl = zero
  else
    if $first = 2
      set lbl = m1ns
    else
      set lbl = p1ns
    end
  end
  echo "path_qprop_{$lbl}_fc = $&qp"
  echo "path_qint_{$lbl}_fc = $&qi"
  if $first = 1
    meas tran en_low_up_max max v(up) from=1n to=40n
    meas tran en_low_dn_max max v(dn) from=1n to=40n
    meas tran w_up trig v(up) val=$vh rise=1 td=60n targ v(up) val=$vh fall=1 td=60n
    meas tran w_dn trig v(dn) val=$vh rise=1 td=60n targ v(dn) val=$vh fall=1 td=60n
    meas tran t_upr when v(up)=$vh rise=1 td=60n
    meas tran t_upf when v(up)=$vh fall=1 td=60n
    meas tran t_upbf when v(upb)=$vh fall=1 td=60n
    meas tran t_upbr when v(upb)=$vh rise=1 td=60n
    meas tran t_dnr when v(dn)=$vh rise=1 td=60n
    meas tran t_dnf when v(dn)=$vh fall=1 td=60n
    meas tran t_dnbf when v(dnb)=$vh fall=1 td=60n
    meas tran t_dnbr when v(dnb)=$vh rise=1 td=60n
    let dupx = v(up) - v(upb)
    let ddnx = v(dn) - v(dnb)
    meas tran t_upx when dupx=0 rise=1 td=60n
    meas tran t_upxf when dupx=0 fall=1 td=60n
    meas tran t_dnx when ddnx=0 rise=1 td=60n
    set tux = "$&t_upx"
    set tuxf = "$&t_upxf"
    set tdx = "$&t_dnx"
    meas tran x_uprise find v(up) at=$tux
    meas tran x_upfall find v(up) at=$tuxf
    meas tran x_dnrise find v(dn) at=$tdx
    meas tran t_delay trig v(xp.both) val=$vh fall=1 td=60n targ v(xp.bothd) val=$vh fall=1 td=60n
    let vs = v(vdd)[0]
    let v20 = 0.2 * vs
    let v80 = 0.8 * vs
    set v20 = "$&v20"
    set v80 = "$&v80"
    meas tran tr_up trig v(up) val=$v20 rise=1 td=60n targ v(up) val=$v80 rise=1 td=60n
    meas tran i_pfd avg i(vpsup) from=125n to=205n
    let ov_up = w_up * 1e12
    let ov_dn = w_dn * 1e12
    let sk_upr = (t_upbf - t_upr) * 1e12
    let sk_upf = (t_upbr - t_upf) * 1e12
    let sk_dnr = (t_dnbf - t_dnr) * 1e12
    let sk_dnf = (t_dnbr - t_dnf) * 1e12
    let dly = t_delay * 1e12
    let trise = tr_up * 1e12
    let pwr = -i_pfd * vs * 1e6
    let enmax = max(en_low_up_max, en_low_dn_max)
    echo "pfd_overlap_up_ps = $&ov_up"
    echo "pfd_overlap_dn_ps = $&ov_dn"
    echo "pfd_skew_up_rise_ps = $&sk_upr"
    echo "pfd_skew_up_fall_ps = $&sk_upf"
    echo "pfd_skew_dn_rise_ps = $&sk_dnr"
    echo "pfd_skew_dn_fall_ps = $&sk_dnf"
    echo "pfd_cross_up_rise_v = $&x_uprise"
    echo "pfd_cross_up_fall_v = $&x_upfall"
    echo "pfd_cross_dn_rise_v = $&x_dnrise"
    echo "pfd_reset_delay_ps = $&dly"
    echo "pfd_up_rise_ps = $&trise"
    echo "pfd_power_uw = $&pwr"
    echo "pfd_en_low_max_v = $&enmax"
    set q0p = "$&qp"
    set q0i = "$&qi"
    set first = 2
  else
    if $first = 2
      set qmp = "$&qp"
      set qmi = "$&qi"
      set first = 3
    else
      let gp = (qp - $qmp) / 2
      let gi = (qi - $qmi) / 2
      let offi = -$q0i / gi * 1e3
      let offp = -$q0p / gp * 1e3
      echo "path_gain_prop_fc_per_ns = $&gp"
      echo "path_gain_int_fc_per_ns = $&gi"
      echo "path_static_offset_ps = $&offi"
      echo "path_prop_charge_offset_ps = $&offp"
    end
  end
end
.endc
.end

divider bench, prescaler and counters together
.include kit.spice
.include cells.spice

* supplies
vdd vdd 0 {vdd}
vtspc_a vdd vdd_tspc_a 0
vstatic_a vdd vdd_static_a 0
vtspc_b vdd vdd_tspc_b 0
vstatic_b vdd vdd_static_b 0

* clocks through kit inverters
vclk_a src_a 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1.25n)
xdrv1_a src_a 0 0 vdd vdd mid_a sky130_fd_sc_hd__clkinv_2
xdrv2_a mid_a 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkinv_4
vclk_b src_b 0 pulse(0 {vdd} 0.2n 100p 100p 733.3p 1.6667n)
xdrv1_b src_b 0 0 vdd vdd mid_b sky130_fd_sc_hd__clkinv_2
xdrv2_b mid_b 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkinv_4

* reset released at 6 ns
vrst rsrc 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
xrst rsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* case a, n = 16 at 800 mhz
xtspc_a clk_a mc_a pout_a vdd_tspc_a 0 div_tspc
xstatic_a pout_a mc_a 0 0 vdd rst out_a vdd_static_a 0 div_static
xpfd_a out_a vdd vdd 0 0 vdd vdd pq_a sky130_fd_sc_hd__dfrtp_1
xlog_a out_a lq_a 0 0 vdd vdd lq_a sky130_fd_sc_hd__dfxtp_1
cw_clk_a clk_a 0 8f
cw_pre_a pout_a 0 5f
cw_mc_a mc_a 0 5f
cw_out_a out_a 0 15f

* case b, n = 12 at 600 mhz
xtspc_b clk_b mc_b pout_b vdd_tspc_b 0 div_tspc
xstatic_b pout_b mc_b 0 0 0 rst out_b vdd_static_b 0 div_static
xpfd_b out_b vdd vdd 0 0 vdd vdd pq_b sky130_fd_sc_hd__dfrtp_1
xlog_b out_b lq_b 0 0 vdd vdd lq_b sky130_fd_sc_hd__dfxtp_1
cw_clk_b clk_b 0 8f
cw_pre_b pout_b 0 5f
cw_mc_b mc_b 0 5f
cw_out_b out_b 0 15f

.options method=trap
.control
set num_threads=1
tran 25p 290n 0 25p
let vsup = mean(v(vdd))
let half = vsup/2

* a failed measure keeps its old value, so every one starts below zero
let ta3 = -1
let ta13 = -1
let tb3 = -1
let tb13 = -1
let tp = -1
let tc = -1

* ratio and period over ten output cycles after three settling cycles
meas tran ta3 when v(out_a)=half rise=3
meas tran ta13 when v(out_a)=half rise=13
meas tran tb3 when v(out_b)=half rise=3
meas tran tb13 when v(out_b)=half rise=13

* every cycle on its own
let worst_a = 0
let worst_b = 0
let k = 3
while k < 13
  let k1 = k + 1
  let cycle = -1
  meas tran cycle trig v(out_a) val=half rise=$&k targ v(out_a) val=half rise=$&k1
  let e = abs(cycle/1.25n - 16)
  if e > worst_a
    let worst_a = e
  end
  let cycle = -1
  meas tran cycle trig v(out_b) val=half rise=$&k targ v(out_b) val=half rise=$&k1
  let e = abs(cycle/1.6667n - 12)
  if e > worst_b
    let worst_b = e
  end
  let k = k + 1
end

echo
if ta3 > 0
  if ta13 > ta3
    let period_a = (ta13 - ta3)/10
    let ratio_n16 = period_a/1.25n
    let period_n16_ns = period_a*1e9
    let cycle_error_n16 = worst_a
    echo "ratio_n16 = $&ratio_n16"
    echo "period_n16_ns = $&period_n16_ns"
    echo "cycle_error_n16 = $&cycle_error_n16"

* delay from the vco edge to div_out
    let tfrom = ta13 - 1.2n
    meas tran tp when v(pout_a)=half rise=1 td=$&tfrom
    let tfrom = tp - 1.1n
    meas tran tc when v(clk_a)=half rise=1 td=$&tfrom
    if tc > 0
      let delay_clk_to_out_ps = (ta13 - tc)*1e12
      echo "delay_clk_to_out_ps = $&delay_clk_to_out_ps"
    end

* supply power over the ten cycles
    meas tran itspc avg i(vtspc_a) from=$&ta3 to=$&ta13
    meas tran istatic avg i(vstatic_a) from=$&ta3 to=$&ta13
    let power_tspc_uw = itspc*vsup*1e6
    let power_static_uw = istatic*vsup*1e6
    echo "power_tspc_uw = $&power_tspc_uw"
    echo "power_static_uw = $&power_static_uw"
  end
end
if tb3 > 0
  if tb13 > tb3
    let period_b = (tb13 - tb3)/10
    let ratio_n12_600mhz = period_b/1.6667n
    let period_n12_600mhz_ns = period_b*1e9
    let cycle_error_n12_600mhz = worst_b
    echo "ratio_n12_600mhz = $&ratio_n12_600mhz"
    echo "period_n12_600mhz_ns = $&period_n12_600mhz_ns"
    echo "cycle_error_n12_600mhz = $&cycle_error_n12_600mhz"
  end
end
.endc
.end

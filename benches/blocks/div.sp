divider bench, prescaler and counters together, n = 12 to 16 at the top band's frequency and n = 16 at 800 mhz
.include kit.spice
.include cells.spice

* highest ring frequency of band search at this supply: band 15 at vlo (vco bench), 1120 mhz at
* ss_hot (1.71 v), 1525 mhz at tt (1.8 v) and 2064 mhz at ff_cold (1.89 v); other corners set ftop_ring
.param ftop_ring=0
.param ftop = {ftop_ring > 0 ? ftop_ring : (vdd < 1.75 ? 1120e6 : (vdd < 1.85 ? 1525e6 : 2064e6))}
.param ptop = {1/ftop}
.param etop = {ptop/10}
.csparam ptop = {ptop}

* supplies
vdd vdd 0 {vdd}
vtspc_a vdd vdd_tspc_a 0
vstatic_a vdd vdd_static_a 0

* reset released at 6 ns
vrst rsrc 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
xrst rsrc 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* case a, n = 16 at 800 mhz, delay and power
vclk_a src_a 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1.25n)
xdrv1_a src_a 0 0 vdd vdd mid_a sky130_fd_sc_hd__clkinv_2
xdrv2_a mid_a 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkinv_4
xtspc_a clk_a mc_a pout_a vdd_tspc_a 0 div_tspc
xstatic_a pout_a mc_a 0 0 vdd rst out_a vdd_static_a 0 div_static
xpfd_a out_a vdd vdd 0 0 vdd vdd pq_a sky130_fd_sc_hd__dfrtp_1
xlog_a out_a lq_a 0 0 vdd vdd lq_a sky130_fd_sc_hd__dfxtp_1
xprebuf_a pout_a 0 0 vdd vdd pbuf_a sky130_fd_sc_hd__clkbuf_1
cw_clk_a clk_a 0 8f
cw_pre_a pout_a 0 5f
cw_pbuf_a pbuf_a 0 15f
cw_mc_a mc_a 0 5f
cw_out_a out_a 0 15f

* cases 12 to 16 at the top band's frequency, nsel = n - 12; 13 to 15 use the swallow path
.subckt topcase clk out mc nsel0 nsel1 nsel2 rst vdd
xtspc clk mc pout vdd 0 div_tspc
xstatic pout mc nsel0 nsel1 nsel2 rst out vdd 0 div_static
xpfd out vdd vdd 0 0 vdd vdd pq sky130_fd_sc_hd__dfrtp_1
xlog out lq 0 0 vdd vdd lq sky130_fd_sc_hd__dfxtp_1
xprebuf pout 0 0 vdd vdd pbuf sky130_fd_sc_hd__clkbuf_1
cw_clk clk 0 8f
cw_pre pout 0 5f
cw_pbuf pbuf 0 15f
cw_mc mc 0 5f
cw_out out 0 15f
.ends topcase
vclk_t src_t 0 pulse(0 {vdd} 0.2n {etop} {etop} {ptop/2 - etop} {ptop})
xdrv1_12 src_t 0 0 vdd vdd mid_12 sky130_fd_sc_hd__clkinv_2
xdrv2_12 mid_12 0 0 vdd vdd clk_12 sky130_fd_sc_hd__clkinv_4
xcase_12 clk_12 out_12 mc_12 0 0 0 rst vdd topcase
xdrv1_13 src_t 0 0 vdd vdd mid_13 sky130_fd_sc_hd__clkinv_2
xdrv2_13 mid_13 0 0 vdd vdd clk_13 sky130_fd_sc_hd__clkinv_4
xcase_13 clk_13 out_13 mc_13 vdd 0 0 rst vdd topcase
xdrv1_14 src_t 0 0 vdd vdd mid_14 sky130_fd_sc_hd__clkinv_2
xdrv2_14 mid_14 0 0 vdd vdd clk_14 sky130_fd_sc_hd__clkinv_4
xcase_14 clk_14 out_14 mc_14 0 vdd 0 rst vdd topcase
xdrv1_15 src_t 0 0 vdd vdd mid_15 sky130_fd_sc_hd__clkinv_2
xdrv2_15 mid_15 0 0 vdd vdd clk_15 sky130_fd_sc_hd__clkinv_4
xcase_15 clk_15 out_15 mc_15 vdd vdd 0 rst vdd topcase
xdrv1_16 src_t 0 0 vdd vdd mid_16 sky130_fd_sc_hd__clkinv_2
xdrv2_16 mid_16 0 0 vdd vdd clk_16 sky130_fd_sc_hd__clkinv_4
xcase_16 clk_16 out_16 mc_16 0 0 vdd rst vdd topcase

.options method=trap
.control
set num_threads=1
tran 10p 290n 0 10p
let vsup = mean(v(vdd))
let half = vsup/2
echo
let ftop_mhz = 1e-6/ptop
echo "ftop_mhz = $&ftop_mhz"

* a failed measure keeps its old value, so every one starts below zero
let ta3 = -1
let ta13 = -1
let tp = -1
let tc = -1

* case a: ratio, period, delay and power over ten output cycles after three settling cycles
meas tran ta3 when v(out_a)=half rise=3
meas tran ta13 when v(out_a)=half rise=13
if ta3 > 0
  if ta13 > ta3
    let period_a = (ta13 - ta3)/10
    let ratio_n16 = period_a/1.25n
    let period_n16_ns = period_a*1e9
    echo "ratio_n16 = $&ratio_n16"
    echo "period_n16_ns = $&period_n16_ns"
    let tfrom = ta13 - 1.2n
    meas tran tp when v(pout_a)=half rise=1 td=$&tfrom
    let tfrom = tp - 1.1n
    meas tran tc when v(clk_a)=half rise=1 td=$&tfrom
    if tc > 0
      let delay_clk_to_out_ps = (ta13 - tc)*1e12
      echo "delay_clk_to_out_ps = $&delay_clk_to_out_ps"
    end
    meas tran itspc avg i(vtspc_a) from=$&ta3 to=$&ta13
    meas tran istatic avg i(vstatic_a) from=$&ta3 to=$&ta13
    let power_tspc_uw = itspc*vsup*1e6
    let power_static_uw = istatic*vsup*1e6
    echo "power_tspc_uw = $&power_tspc_uw"
    echo "power_static_uw = $&power_static_uw"
  end
end

* cases 12 to 16: ratio over ten output cycles, worst cycle, and the least time from an mc
* edge to the next prescaler clock edge, the earliest edge that can sample it
let margin_all = 1
foreach n 12 13 14 15 16
  let t3 = -1
  let t13 = -1
  meas tran t3 when v(out_$n)=half rise=3
  meas tran t13 when v(out_$n)=half rise=13
  if t3 > 0
    if t13 > t3
      let ratio = (t13 - t3)/10/ptop
      echo "ratio_top_n$n = $&ratio"
      let worst = 0
      let k = 3
      while k < 13
        let k1 = k + 1
        let cycle = -1
        meas tran cycle trig v(out_$n) val=half rise=$&k targ v(out_$n) val=half rise=$&k1
        let e = abs(cycle/ptop - $n)
        if e > worst
          let worst = e
        end
        let k = k + 1
      end
      echo "cycle_error_top_n$n = $&worst"
      let margin = 1
      let edges = 0
      let k = 1
      while k < 40
        let tm = -1
        meas tran tm when v(mc_$n)=half cross=$&k
        if tm > t3
          if tm < t13
            let tn = -1
            meas tran tn when v(clk_$n)=half rise=1 td=$&tm
            if tn > tm
              let m = (tn - tm)/ptop
              let edges = edges + 1
              if m < margin
                let margin = m
              end
            end
          end
        end
        let k = k + 1
      end
      if edges > 0
        let margin_ps = margin*ptop*1e12
        echo "mc_edges_n$n = $&edges"
        echo "mc_margin_top_n{$n}_ps = $&margin_ps"
        if margin < margin_all
          let margin_all = margin
        end
      end
    end
  end
end
let margin_all_ps = margin_all*ptop*1e12
echo "mc_margin_top_ps = $&margin_all_ps"
.endc
.end

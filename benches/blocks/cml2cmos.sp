cml2cmos bank at 800 MHz, ring nodes from sine sources of the ring's swing through 1 kohm
.include kit.spice
.include cells.spice

* the ring's nodes swing 0.235 v a side peak to peak about vdd - 0.13 v (phases bench, extracted ring)
.param swing=0.235 common={vdd-0.13} per=1.25n rsource=1k
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* bias block feeds the bank, other outputs into diode loads
xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vddb 0 bias
xib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
xib_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xib_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xib_lf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* ring nodes, p_k rises through the common mode at per/4 + k per/8, n_k half a cycle later
vsp0 sp0 0 sin({common} {swing/2} {1/per} {per/4 + 0*per/8} 0 0)
vsn0 sn0 0 sin({common} {-swing/2} {1/per} {per/4 + 0*per/8} 0 0)
rp0 sp0 p0 {rsource}
rn0 sn0 n0 {rsource}
vsp1 sp1 0 sin({common} {swing/2} {1/per} {per/4 + 1*per/8} 0 0)
vsn1 sn1 0 sin({common} {-swing/2} {1/per} {per/4 + 1*per/8} 0 0)
rp1 sp1 p1 {rsource}
rn1 sn1 n1 {rsource}
vsp2 sp2 0 sin({common} {swing/2} {1/per} {per/4 + 2*per/8} 0 0)
vsn2 sn2 0 sin({common} {-swing/2} {1/per} {per/4 + 2*per/8} 0 0)
rp2 sp2 p2 {rsource}
rn2 sn2 n2 {rsource}
vsp3 sp3 0 sin({common} {swing/2} {1/per} {per/4 + 3*per/8} 0 0)
vsn3 sn3 0 sin({common} {-swing/2} {1/per} {per/4 + 3*per/8} 0 0)
rp3 sp3 p3 {rsource}
rn3 sn3 n3 {rsource}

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
xldiv clkdiv 0 0 vdd vdd ydiv sky130_fd_sc_hd__inv_4
cldiv clkdiv 0 5f

.options method=trap
.control
set num_threads=1
save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clkdiv) v(p0) v(p1) i(vsp0) i(vsp1) i(vdd) v(vdd) v(ib_buf)
* nominal run, then fixed-seed mismatch samples; delays from each source's rising crossing in two
* windows, 40 and 45 ns after the start, which must agree; a sample's shift of the nine delays from
* nominal is taken about its mean, which the shared bias moves and the spacings do not see
set sumsq = 0
set count = 0
foreach seed 0 11 12 13
  if $seed > 0
    setseed $seed
    alterparam mc_mm_switch=1
    reset
  end
  tran 2p 50n 35n
  meas tran vsup avg v(vdd) from=40n to=50n
  let half = vsup/2
  let moved = 0
  meas tran ta0 when v(clk0)=$&half rise=1 td=40.31250n
  meas tran tb0 when v(clk0)=$&half rise=1 td=45.31250n
  let delay0 = tb0 - 45.31250e-9
  let move = abs(tb0 - ta0 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta1 when v(clk1)=$&half rise=1 td=40.46875n
  meas tran tb1 when v(clk1)=$&half rise=1 td=45.46875n
  let delay1 = tb1 - 45.46875e-9
  let move = abs(tb1 - ta1 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta2 when v(clk2)=$&half rise=1 td=40.62500n
  meas tran tb2 when v(clk2)=$&half rise=1 td=45.62500n
  let delay2 = tb2 - 45.62500e-9
  let move = abs(tb2 - ta2 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta3 when v(clk3)=$&half rise=1 td=40.78125n
  meas tran tb3 when v(clk3)=$&half rise=1 td=45.78125n
  let delay3 = tb3 - 45.78125e-9
  let move = abs(tb3 - ta3 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta4 when v(clk4)=$&half rise=1 td=40.93750n
  meas tran tb4 when v(clk4)=$&half rise=1 td=45.93750n
  let delay4 = tb4 - 45.93750e-9
  let move = abs(tb4 - ta4 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta5 when v(clk5)=$&half rise=1 td=41.09375n
  meas tran tb5 when v(clk5)=$&half rise=1 td=46.09375n
  let delay5 = tb5 - 46.09375e-9
  let move = abs(tb5 - ta5 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta6 when v(clk6)=$&half rise=1 td=41.25000n
  meas tran tb6 when v(clk6)=$&half rise=1 td=46.25000n
  let delay6 = tb6 - 46.25000e-9
  let move = abs(tb6 - ta6 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta7 when v(clk7)=$&half rise=1 td=41.40625n
  meas tran tb7 when v(clk7)=$&half rise=1 td=46.40625n
  let delay7 = tb7 - 46.40625e-9
  let move = abs(tb7 - ta7 - 5e-09)
  if move > moved
    let moved = move
  end
  meas tran ta8 when v(clkdiv)=$&half rise=1 td=40.31250n
  meas tran tb8 when v(clkdiv)=$&half rise=1 td=45.31250n
  let delay8 = tb8 - 45.31250e-9
  let move = abs(tb8 - ta8 - 5e-09)
  if move > moved
    let moved = move
  end
  let moved_ps = moved*1e12
  echo "seed $seed: largest move between the two windows $&moved_ps ps"
  if $seed = 0
    set nominal0 = "$&delay0"
    set nominal1 = "$&delay1"
    set nominal2 = "$&delay2"
    set nominal3 = "$&delay3"
    set nominal4 = "$&delay4"
    set nominal5 = "$&delay5"
    set nominal6 = "$&delay6"
    set nominal7 = "$&delay7"
    set nominal8 = "$&delay8"
    meas tran tf0 when v(clk0)=$&half fall=1 td=tb0
    let duty0 = (tf0 - tb0)/1.25e-09*100
    echo "duty_clk0_pct = $&duty0"
    meas tran tf1 when v(clk1)=$&half fall=1 td=tb1
    let duty1 = (tf1 - tb1)/1.25e-09*100
    echo "duty_clk1_pct = $&duty1"
    meas tran tf2 when v(clk2)=$&half fall=1 td=tb2
    let duty2 = (tf2 - tb2)/1.25e-09*100
    echo "duty_clk2_pct = $&duty2"
    meas tran tf3 when v(clk3)=$&half fall=1 td=tb3
    let duty3 = (tf3 - tb3)/1.25e-09*100
    echo "duty_clk3_pct = $&duty3"
    meas tran tf4 when v(clk4)=$&half fall=1 td=tb4
    let duty4 = (tf4 - tb4)/1.25e-09*100
    echo "duty_clk4_pct = $&duty4"
    meas tran tf5 when v(clk5)=$&half fall=1 td=tb5
    let duty5 = (tf5 - tb5)/1.25e-09*100
    echo "duty_clk5_pct = $&duty5"
    meas tran tf6 when v(clk6)=$&half fall=1 td=tb6
    let duty6 = (tf6 - tb6)/1.25e-09*100
    echo "duty_clk6_pct = $&duty6"
    meas tran tf7 when v(clk7)=$&half fall=1 td=tb7
    let duty7 = (tf7 - tb7)/1.25e-09*100
    echo "duty_clk7_pct = $&duty7"
    meas tran tfd when v(clkdiv)=$&half fall=1 td=tb8
    let duty_div = (tfd - tb8)/1.25e-09*100
    meas tran ibank avg i(vdd) from=40n to=50n
    meas tran vdiode avg v(ib_buf) from=40n to=50n
    * input load: charge from the source from a trough of its sine to the next peak against the node's rise
    meas tran vlow0 find v(p0) at=45n
    meas tran vhigh0 find v(p0) at=45.625n
    meas tran qp0 integ i(vsp0) from=45n to=45.625n
    meas tran vlow1 find v(p1) at=45.15625n
    meas tran vhigh1 find v(p1) at=45.78125n
    meas tran qp1 integ i(vsp1) from=45.15625n to=45.78125n
    let bank_power_uw = -ibank*vsup*1e6
    let cin_p0_ff = abs(qp0)/(vhigh0 - vlow0)*1e15
    let cin_p1_ff = abs(qp1)/(vhigh1 - vlow1)*1e15
    let delay_ps = (delay0 + delay1 + delay2 + delay3 + delay4 + delay5 + delay6 + delay7)/8*1e12
    let clkdiv_delay_ps = delay8*1e12
    let early = delay0
    let late = delay0
    if delay1 < early
      let early = delay1
    end
    if delay1 > late
      let late = delay1
    end
    if delay2 < early
      let early = delay2
    end
    if delay2 > late
      let late = delay2
    end
    if delay3 < early
      let early = delay3
    end
    if delay3 > late
      let late = delay3
    end
    if delay4 < early
      let early = delay4
    end
    if delay4 > late
      let late = delay4
    end
    if delay5 < early
      let early = delay5
    end
    if delay5 > late
      let late = delay5
    end
    if delay6 < early
      let early = delay6
    end
    if delay6 > late
      let late = delay6
    end
    if delay7 < early
      let early = delay7
    end
    if delay7 > late
      let late = delay7
    end
    let skew_ps = (late - early)*1e12
    echo "delay_ps = $&delay_ps"
    echo "clkdiv_delay_ps = $&clkdiv_delay_ps"
    echo "skew_ps = $&skew_ps"
    echo "duty_div_pct = $&duty_div"
    echo "bank_power_uw = $&bank_power_uw"
    echo "ibias_v = $&vdiode"
    echo "cin_p0_ff = $&cin_p0_ff"
    echo "cin_p1_ff = $&cin_p1_ff"
  else
    let shift0 = delay0 - $nominal0
    let shift1 = delay1 - $nominal1
    let shift2 = delay2 - $nominal2
    let shift3 = delay3 - $nominal3
    let shift4 = delay4 - $nominal4
    let shift5 = delay5 - $nominal5
    let shift6 = delay6 - $nominal6
    let shift7 = delay7 - $nominal7
    let shift8 = delay8 - $nominal8
    let mean_shift = (shift0 + shift1 + shift2 + shift3 + shift4 + shift5 + shift6 + shift7 + shift8)/9
    let squares = (shift0 - mean_shift)^2 + (shift1 - mean_shift)^2 + (shift2 - mean_shift)^2 + (shift3 - mean_shift)^2 + (shift4 - mean_shift)^2 + (shift5 - mean_shift)^2 + (shift6 - mean_shift)^2 + (shift7 - mean_shift)^2 + (shift8 - mean_shift)^2
    let sumsq = $sumsq + squares*1e24
    set sumsq = "$&sumsq"
    let count = $count + 8
    set count = "$&count"
  end
end
let delay_sigma_ps = sqrt($sumsq/$count)
echo "samples = $count"
echo "delay_sigma_ps = $&delay_sigma_ps"
.endc
.end

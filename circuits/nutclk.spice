.subckt nutclk ref_clk en force sel0 sel1 sel2 b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 nsel0 nsel1 nsel2 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out phase_ok pre vdd vss

xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd vss bias

xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd vss vco
xbuf p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf vdd vss cml2cmos

xpre clkdiv mc prescaled vdd vss div_tspc
xdiv prescaled mc nsel0 nsel1 nsel2 div_rst div_out vdd vss div_static
xprebuf prescaled vss vss vdd vdd pre sky130_fd_sc_hd__clkbuf_1 ; smallest clock buffer, keeps the logic's wire off the divider's mc timing

* the controls lower the frequency as they rise, so the pfd's up (reference ahead) drives the pumps' dn
xpfd ref_clk div_out en up upb dn dnb vdd vss pfd
xwin ref_clk div_out phase_ok vdd vss phase_window
xcpp dn dnb up upb c0 c1 c2 c3 c4 c5 vprop vref ib_cpp vdd vss cp_prop
xcpi dn dnb up upb c0 c1 c2 c3 c4 c5 vint ib_cpi vdd vss cp_int
xlf vint vprop vref force sel0 sel1 sel2 ib_lf vdd vss loop_filter

* wiring between blocks
cw_vint vint vss 10f
cw_vprop vprop vss 10f
cw_vref vref vss 10f
cw_clkdiv clkdiv vss 8f
cw_mc mc vss 5f
cw_prescaled prescaled vss 5f
cw_pre pre vss 15f
cw_div_out div_out vss 15f
cw_phase_ok phase_ok vss 10f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_ib_vco ib_vco vss 20f
cw_ib_buf ib_buf vss 20f
cw_ib_cpp ib_cpp vss 20f
cw_ib_cpi ib_cpi vss 20f
cw_ib_lf ib_lf vss 20f
.ends nutclk

phase window detector: divider offsets inside and outside the window, and a missing reference
.include kit.spice
.include cells.spice
.options method=trap

vsup vdd 0 {vdd}

* one trial a reference cycle: the divider at 0, -100, +100, -400, +400, -1100 and +1100 ps from the
* reference edge, then a cycle with no reference edge and one at 0 again
vrs rs 0 pwl(
+ 0 0 4.950n 0 5.050n {vdd} 14.950n {vdd}
+ 15.050n 0 24.950n 0 25.050n {vdd} 34.950n {vdd}
+ 35.050n 0 44.950n 0 45.050n {vdd} 54.950n {vdd}
+ 55.050n 0 64.950n 0 65.050n {vdd} 74.950n {vdd}
+ 75.050n 0 84.950n 0 85.050n {vdd} 94.950n {vdd}
+ 95.050n 0 104.950n 0 105.050n {vdd} 114.950n {vdd}
+ 115.050n 0 124.950n 0 125.050n {vdd} 134.950n {vdd}
+ 135.050n 0 144.950n 0 145.050n {vdd} 154.950n {vdd}
+ 155.050n 0 184.950n 0 185.050n {vdd} 194.950n {vdd}
+ 195.050n 0
+ )
vds ds 0 pwl(
+ 0 0 4.950n 0 5.050n {vdd} 8.950n {vdd}
+ 9.050n 0 24.950n 0 25.050n {vdd} 28.950n {vdd}
+ 29.050n 0 44.850n 0 44.950n {vdd} 48.850n {vdd}
+ 48.950n 0 65.050n 0 65.150n {vdd} 69.050n {vdd}
+ 69.150n 0 84.550n 0 84.650n {vdd} 88.550n {vdd}
+ 88.650n 0 105.350n 0 105.450n {vdd} 109.350n {vdd}
+ 109.450n 0 123.850n 0 123.950n {vdd} 127.850n {vdd}
+ 127.950n 0 146.050n 0 146.150n {vdd} 150.050n {vdd}
+ 150.150n 0 164.950n 0 165.050n {vdd} 168.950n {vdd}
+ 169.050n 0 184.950n 0 185.050n {vdd} 188.950n {vdd}
+ 189.050n 0
+ )

* 50 ohm sources through kit buffers, the pfd's input cells beside the detector
rrs rs rsi 50
rds ds dsi 50
xbr rsi 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbd dsi 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xpfdref ref 0 0 vdd vdd pfdref sky130_fd_sc_hd__clkbuf_1
xpfddiv div 0 0 vdd vdd pfddiv sky130_fd_sc_hd__clkbuf_1
cw_ref ref 0 15f
cw_div div 0 15f
cw_pfdref pfdref 0 5f
cw_pfddiv pfddiv 0 5f
xw ref div win vdd 0 phase_window
cw_win win 0 10f

* next stage: nutclk_ctrl's first synchroniser flop, on the falling reference edge
xsync ref win vdd 0 0 vdd vdd sampled sky130_fd_sc_hd__dfrtn_1
cw_sampled sampled 0 3f

.control
set num_threads=1
tran 5p 205.000n 0 100p
* levels 1 ns before the next trial: the detector's output and the sample that the logic took
  meas tran out_m100 find v(win) at=64.000n
  meas tran sample_m100 find v(sampled) at=64.000n
  meas tran out_p100 find v(win) at=84.000n
  meas tran sample_p100 find v(sampled) at=84.000n
  meas tran out_m400 find v(win) at=104.000n
  meas tran sample_m400 find v(sampled) at=104.000n
  meas tran out_p400 find v(win) at=124.000n
  meas tran sample_p400 find v(sampled) at=124.000n
  meas tran out_m1100 find v(win) at=144.000n
  meas tran sample_m1100 find v(sampled) at=144.000n
  meas tran out_p1100 find v(win) at=164.000n
  meas tran sample_p1100 find v(sampled) at=164.000n
  meas tran out_missing find v(win) at=184.000n
  meas tran out_back find v(win) at=204.000n
  meas tran sample_back find v(sampled) at=204.000n
.endc
.end

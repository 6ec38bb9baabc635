.subckt phase_window ref div win vdd vss
* input buffers
xinref ref vss vss vdd vdd refi sky130_fd_sc_hd__clkbuf_1 ; the pfd's input cell, so ref_clk and div_out keep equal loads
xindiv div vss vss vdd vdd divi sky130_fd_sc_hd__clkbuf_1 ; matches xinref
cw_refi refi vss 2f
cw_divi divi vss 2f

* window pulse, high from the reference edge for the divider path's delay twice
xdr1 refi vss vss vdd vdd refd1 sky130_fd_sc_hd__clkdlybuf4s25_1 ; first half of the pulse width
xdr2 refd1 vss vss vdd vdd refd2 sky130_fd_sc_hd__clkdlybuf4s25_1 ; second half, the same cell
xdr3 refd2 vss vss vdd vdd refd3 sky130_fd_sc_hd__clkbuf_1 ; matches the divider path's xcentre
xpulse refd3 refi vss vss vdd vdd pulse sky130_fd_sc_hd__nor2b_1 ; refi and not refd3, no glitch on the falling edge
cw_refd1 refd1 vss 2f
cw_refd2 refd2 vss 2f
cw_refd3 refd3 vss 2f
cw_pulse pulse vss 2f

* divider edge one delay late samples the pulse
xdd divi vss vss vdd vdd divd sky130_fd_sc_hd__clkdlybuf4s25_1 ; centres the window on the reference edge
xmatch vss divd vss vss vdd vdd divm sky130_fd_sc_hd__nor2b_1 ; the pulse gate's rising delay, as a buffer
xcentre divm vss vss vdd vdd divc sky130_fd_sc_hd__clkbuf_1 ; moves the window early by half the flop's setup and hold asymmetry
xsample divc pulse vss vss vdd vdd win sky130_fd_sc_hd__dfxtp_1 ; high when the divider edge fell inside the pulse
cw_divd divd vss 2f
cw_divm divm vss 2f
cw_divc divc vss 2f
.ends

.subckt div_static clk mc nsel0 nsel1 nsel2 rst out vdd vss

* reset retiming
xrs clk rst vss vss vdd vdd rs sky130_fd_sc_hd__dfxtp_1 ; smallest flop, so every counter bit leaves reset on the same edge

* program counter
xn2 nsel2 vss vss vdd vdd nsel2b sky130_fd_sc_hd__inv_1 ; smallest, static select
xda rs b vss vss vdd vdd da sky130_fd_sc_hd__nor2b_1 ; smallest, one flop input
xdb b nsel2b a rs vss vss vdd vdd db sky130_fd_sc_hd__a211oi_1 ; smallest, one flop input, skips state 11 when nsel2 is low
xa clk da vss vss vdd vdd a sky130_fd_sc_hd__dfxtp_1 ; smallest flop, three gate loads
xb clk db vss vss vdd vdd b sky130_fd_sc_hd__dfxtp_1 ; smallest flop, three gate loads

* swallow decode
xsw a nsel0 vss vss vdd vdd t sky130_fd_sc_hd__nor2b_1 ; smallest, one gate load
xsel nsel1 t b vss vss vdd vdd g sky130_fd_sc_hd__mux2_1 ; smallest, g is high in s = 2 nsel1 + nsel0 of the p counter states
xmc clk g vss vss vdd vdd mc sky130_fd_sc_hd__dfxtp_1 ; mc comes straight from a flop and settles a whole prescaler cycle before it is sampled

* output
xout clk a vss vss vdd vdd out sky130_fd_sc_hd__dfxtp_4 ; fourfold drive, so the pfd sees a divider edge about as sharp as the reference

* wiring
cw_clk clk vss 5f
cw_rs rs vss 3f
cw_nsel2b nsel2b vss 1f
cw_da da vss 1f
cw_db db vss 1f
cw_a a vss 4f
cw_b b vss 4f
cw_t t vss 1f
cw_g g vss 1f
cw_mc mc vss 6f
cw_out out vss 2f
.ends div_static

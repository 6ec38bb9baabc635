* The cells of bench ring
* vco, extracted by Magic
.subckt vco vint vprop vdd vss
.ends
* sky130_fd_sc_hd__inv_4, extracted by Magic
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
.ends

* The cells of bench vco
* vco, extracted by Magic
.subckt vco vint vprop vdd vss
X0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
.ends
* cml2cmos
.subckt cml2cmos in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
* sky130_fd_sc_hd__inv_4
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
.ends

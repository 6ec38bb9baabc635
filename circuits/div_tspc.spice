.subckt div_tspc clk mc out vdd vss

* flop one with nand input
xm1a p1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; input pull-up, charges the stage in the low half period
xm1b p1 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; input pull-up, charges the stage in the low half period
xm1c a1 clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; clocked pull-up on the output side, so shared charge cannot lift a1 while clk is high
xm1d a1 q2b n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, wider than a single input
xm1e n1 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, wider than a single input
xm1f b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge, rises in the low half period
xm1g b1 a1 m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate, a fast fall of b1 keeps the output dip small
xm1h m1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate foot, same as the evaluate device
xm1i q1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-up, drives two gates
xm1j q1b clk o1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; output pull-down, narrower than evaluate
xm1k o1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; output pull-down, narrower than evaluate

* flop two
xm2a p2 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; input pull-up, charges the stage in the low half period
xm2b a2 clk p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; clocked pull-up on the output side
xm2c a2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; single input pull-down
xm2d b2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge, rises in the low half period
xm2e b2 a2 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate, a fast fall keeps the output dip small
xm2f m2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate foot, same as the evaluate device
xm2g q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; output pull-up, drives three gates
xm2h q2 clk o2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output pull-down, narrower than evaluate
xm2i o2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output pull-down, narrower than evaluate

* q2 complement
xm4a q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, drives only flop one
xm4b q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small, drives only flop one

* flop three with modulus gate
xm3a p3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; input pull-up, charges the stage in the low half period
xm3b p3 mc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; input pull-up, charges the stage in the low half period
xm3c a3 clk p3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; clocked pull-up on the output side, as in flop one
xm3d a3 q2 n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, wider than a single input
xm3e n3 mc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, wider than a single input
xm3f b3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge, rises in the low half period
xm3g b3 a3 m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate, a fast fall keeps the output dip small
xm3h m3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluate foot, same as the evaluate device
xm3i q3b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-up, drives two gates
xm3j q3b clk o3 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; output pull-down, narrower than evaluate
xm3k o3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; output pull-down, narrower than evaluate

* output buffer
xm5a out q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives five counter clock pins and wiring
xm5b out q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives five counter clock pins and wiring

* wiring
cw_clk clk vss 6f
cw_mc mc vss 2f
cw_out out vss 3f
cw_a1 a1 vss 1f
cw_b1 b1 vss 1f
cw_q1b q1b vss 2f
cw_a2 a2 vss 1f
cw_b2 b2 vss 1f
cw_q2 q2 vss 3f
cw_q2b q2b vss 2f
cw_a3 a3 vss 1f
cw_b3 b3 vss 1f
cw_q3b q3b vss 3f
cw_p1 p1 vss 1f
cw_n1 n1 vss 1f
cw_m1 m1 vss 1f
cw_o1 o1 vss 1f
cw_p2 p2 vss 1f
cw_m2 m2 vss 1f
cw_o2 o2 vss 1f
cw_p3 p3 vss 1f
cw_n3 n3 vss 1f
cw_m3 m3 vss 1f
cw_o3 o3 vss 1f
.ends div_tspc

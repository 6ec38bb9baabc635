* a ring that does not oscillate, with the chain's control sources: its outputs rest apart
vint vint 0 0.3
vprop vprop 0 0.3
vp p0 0 1.0
vn n0 0 0.8
vring ring 0 1.8
rring ring 0 1.8k
vgs gs 0 -1.0
vds ds 0 -0.1
vth th 0 -0.4
vdsat dsat 0 -0.2

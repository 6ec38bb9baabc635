* behavioural ring for the chain tests: 1 ghz less 1 ghz/v of vint and 0.5 ghz/v of vprop
vint vint 0 0.3
vprop vprop 0 0.3
bphase 0 phase i = 1e-9*(1e9 - 1e9*v(vint) - 0.5e9*v(vprop))
cphase phase 0 1e-9
.ic v(phase)=0
bp p0 0 v = 0.9 + 0.2*sin(6.283185307179586*v(phase))
bn n0 0 v = 0.9 - 0.2*sin(6.283185307179586*v(phase))
* ring supply and the integral device's operating figures, held
vring ring 0 1.8
rring ring 0 1.8k
vgs gs 0 -1.0
vds ds 0 -0.1
vth th 0 -0.4
vdsat dsat 0 -0.2

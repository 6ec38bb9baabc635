* a ring's differential outputs at 128.7 mhz, band 0 at vmid at ss, 1.71 v, -40 c
vp p0 0 sin(0.9 0.3 128.7meg)
vn n0 0 sin(0.9 -0.3 128.7meg)

* a ring that does not oscillate: its outputs rest apart
vp p0 0 1.0
vn n0 0 0.8

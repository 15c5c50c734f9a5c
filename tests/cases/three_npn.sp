three npn13G2 on their own collectors, one base and one emitter
xq1 c1 b e 0 npn13G2 Nx=1
xq2 c2 b e 0 npn13G2 Nx=1
xq3 c3 b e 0 npn13G2 Nx=1
.end

* npn13G2 switching quad
.subckt switch_quad e_p e_n lo_p lo_n c_p c_n vss

* four repeated Nx=1 instances per switch, so that the area spread of each
* instance averages down by two; one Nx=4 device would keep the full 10 percent

* pair on e_p: lo_p high steers to c_p
xq1a c_p lo_p e_p vss npn13G2 Nx=1
xq1b c_p lo_p e_p vss npn13G2 Nx=1
xq1c c_p lo_p e_p vss npn13G2 Nx=1
xq1d c_p lo_p e_p vss npn13G2 Nx=1
xq2a c_n lo_n e_p vss npn13G2 Nx=1
xq2b c_n lo_n e_p vss npn13G2 Nx=1
xq2c c_n lo_n e_p vss npn13G2 Nx=1
xq2d c_n lo_n e_p vss npn13G2 Nx=1

* pair on e_n: lo_p high steers to c_n
xq3a c_n lo_p e_n vss npn13G2 Nx=1
xq3b c_n lo_p e_n vss npn13G2 Nx=1
xq3c c_n lo_p e_n vss npn13G2 Nx=1
xq3d c_n lo_p e_n vss npn13G2 Nx=1
xq4a c_p lo_n e_n vss npn13G2 Nx=1
xq4b c_p lo_n e_n vss npn13G2 Nx=1
xq4c c_p lo_n e_n vss npn13G2 Nx=1
xq4d c_p lo_n e_n vss npn13G2 Nx=1
.ends switch_quad

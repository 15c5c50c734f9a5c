* cells for the nested case
.subckt pair c1 c2 b1 b2 e vss
xq1 c1 b1 e vss npn13G2 Nx=1
xq2 c2 b2 e vss npn13G2
+ Nx = 1
.ends pair
.subckt mixer vdd vss in_p in_n out
xp1 out vdd in_p in_n tail vss pair
xp2 vdd out in_n in_p tail vss pair
xr1 tail vss vss rppd w=1u l=2u b=0
xqref vdd vdd ref vss npn13G2 Nx=1 ; diode
.ends mixer

* switching quad, four devices of four Nx=1 instances each: 0.55 mA an emitter when
* switched, fT 250 GHz (sizing tables)
.subckt quad LOP LON XP XN OP ON VEE

* Q1: LOP, XP to OP
xq1a OP LOP XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq1b OP LOP XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq1c OP LOP XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq1d OP LOP XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
* Q2: LON, XP to ON
xq2a ON LON XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq2b ON LON XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq2c ON LON XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq2d ON LON XP VEE npn13G2 Nx=1 le=0.9u we=0.07u
* Q3: LON, XN to OP
xq3a OP LON XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq3b OP LON XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq3c OP LON XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq3d OP LON XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
* Q4: LOP, XN to ON
xq4a ON LOP XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq4b ON LOP XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq4c ON LOP XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
xq4d ON LOP XN VEE npn13G2 Nx=1 le=0.9u we=0.07u
.ends quad

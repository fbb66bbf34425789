* switching quad, four devices of four Nx=1 instances each: 0.55 mA an emitter when
* switched, fT 250 GHz (sizing tables)
.subckt quad LOP LON XP XN OP ON VEE

* Q1: LOP, XP to OP
xq1a OP LOP XP VEE npn13G2 Nx=1
xq1b OP LOP XP VEE npn13G2 Nx=1
xq1c OP LOP XP VEE npn13G2 Nx=1
xq1d OP LOP XP VEE npn13G2 Nx=1
* Q2: LON, XP to ON
xq2a ON LON XP VEE npn13G2 Nx=1
xq2b ON LON XP VEE npn13G2 Nx=1
xq2c ON LON XP VEE npn13G2 Nx=1
xq2d ON LON XP VEE npn13G2 Nx=1
* Q3: LON, XN to OP
xq3a OP LON XN VEE npn13G2 Nx=1
xq3b OP LON XN VEE npn13G2 Nx=1
xq3c OP LON XN VEE npn13G2 Nx=1
xq3d OP LON XN VEE npn13G2 Nx=1
* Q4: LOP, XN to ON
xq4a ON LOP XN VEE npn13G2 Nx=1
xq4b ON LOP XN VEE npn13G2 Nx=1
xq4c ON LOP XN VEE npn13G2 Nx=1
xq4d ON LOP XN VEE npn13G2 Nx=1
.ends quad

* run at slow_cold, 3.135 V, -40 C
.lib models/cornerMOShv.lib mos_ss
.lib models/cornerHBT.lib hbt_wcs
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp -40
.param vdd=3.135
.include cells.spice
.subckt enkdoubler20 INP INN OUTP OUTN IREF EN T4 T3 T2 T1 T0 VCC VEE
xqtc1 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
* xqtc9 VCC TCB TC VEE npn13G2 Nx=1 le=0.9u we=0.07u
X178 TKN LON XPQ VEE npn13g2 nx=1
xmsw IREF on NBT VEE sg13_hv_nmos w=20u l=0.5u ng=2
.ends enkdoubler20
.end

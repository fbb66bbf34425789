* enkdoubler20 5-bit offset-trim DAC

.subckt trimdac LOP LON T4 T3 T2 T1 T0 IDAC VCC VEE

* reference
* IDAC sits two diode drops up, 1.95 V fast hot to 2.25 V slow cold. The bias
* mirror feeding it must stay saturated there, with 0.9 V left at 3.135 V.
xrefcas IDAC IDAC bias VEE sg13_hv_nmos w=1u l=1u m=4 ; 4 cascode fingers, one per reference unit
xref1 bias bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 200 um2 at 0.5 V overdrive
xref2 bias bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 200 um2 at 0.5 V overdrive
xref3 bias bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 200 um2 at 0.5 V overdrive
xref4 bias bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 200 um2 at 0.5 V overdrive

* unit arrays
* Keep every unit a separate instance, one for each cell of the common-centroid
* array, so that each gets its own mismatch draw. Never fold them into m=.
* bit 0
xunit0_01 drain0 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma

* bit 1
xunit1_01 drain1 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit1_02 drain1 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma

* bit 2
xunit2_01 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit2_02 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit2_03 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit2_04 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma

* bit 3
xunit3_01 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_02 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_03 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_04 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_05 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_06 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_07 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit3_08 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma

* bit 4
xunit4_01 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_02 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_03 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_04 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_05 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_06 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_07 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_08 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_09 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_10 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_11 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_12 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_13 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_14 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_15 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma
xunit4_16 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u ; unit, 0.2% sigma

* group cascodes
* Same finger density as xrefcas, so every unit drain sits at the reference Vgs.
xcas0 steer0 IDAC drain0 VEE sg13_hv_nmos w=1u l=1u m=1 ; one finger per unit
xcas1 steer1 IDAC drain1 VEE sg13_hv_nmos w=1u l=1u m=2 ; one finger per unit
xcas2 steer2 IDAC drain2 VEE sg13_hv_nmos w=1u l=1u m=4 ; one finger per unit
xcas3 steer3 IDAC drain3 VEE sg13_hv_nmos w=1u l=1u m=8 ; one finger per unit
xcas4 steer4 IDAC drain4 VEE sg13_hv_nmos w=1u l=1u m=16 ; one finger per unit

* steering pairs
xlop0 LOP clear0 steer0 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlon0 LON set0 steer0 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlop1 LOP clear1 steer1 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlon1 LON set1 steer1 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlop2 LOP clear2 steer2 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlon2 LON set2 steer2 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlop3 LOP clear3 steer3 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlon3 LON set3 steer3 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlop4 LOP clear4 steer4 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node
xlon4 LON set4 steer4 VEE sg13_hv_nmos w=1u l=0.45u ; small, loads the LO node

* switch drivers
xclearn0 clear0 T0 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xclearp0 clear0 T0 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load
xsetn0 set0 clear0 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xsetp0 set0 clear0 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load

xclearn1 clear1 T1 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xclearp1 clear1 T1 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load
xsetn1 set1 clear1 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xsetp1 set1 clear1 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load

xclearn2 clear2 T2 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xclearp2 clear2 T2 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load
xsetn2 set2 clear2 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xsetp2 set2 clear2 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load

xclearn3 clear3 T3 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xclearp3 clear3 T3 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load
xsetn3 set3 clear3 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xsetp3 set3 clear3 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load

xclearn4 clear4 T4 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xclearp4 clear4 T4 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load
xsetn4 set4 clear4 VEE VEE sg13_hv_nmos w=1u l=0.45u ; minimum, static gate load
xsetp4 set4 clear4 VCC VCC sg13_hv_pmos w=1u l=0.45u ; minimum, static gate load

.ends trimdac

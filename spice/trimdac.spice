* enkdoubler20 5-bit offset-trim DAC

.subckt trimdac LOP LON T4 T3 T2 T1 T0 IDAC VCC VEE

* reference, four units under one cascode finger each, their drains on refd
* IDAC sits a follower Vgs over the gate line and a cascode Vgs over refd, 1.94 V fast hot
* to 2.27 V slow cold, which leaves the bias mirror feeding it 0.87 V at 3.135 V
xrefcas IDAC IDAC refd VEE sg13_hv_nmos w=1u l=1u m=4
xref1 refd bias VEE VEE sg13_hv_nmos w=4u l=50u
xref2 refd bias VEE VEE sg13_hv_nmos w=4u l=50u
xref3 refd bias VEE VEE sg13_hv_nmos w=4u l=50u
xref4 refd bias VEE VEE sg13_hv_nmos w=4u l=50u

* gate line follower and its 4.2 kohm sink. The 35 unit gates hold about 21 pF, which the
* 4.4 uA alone took 10 us to charge after power-down; about 270 uA puts the line's pole
* near 24 MHz, well above the loop's crossover
xfol VCC IDAC bias VEE sg13_hv_nmos w=80u l=0.5u ng=8
xrfol bias VEE VEE rppd w=1u l=16u
* loop compensation, 1.27 pF. The units' gate-drain charge puts a right-half-plane zero
* near 3 MHz, so the loop must cross well below it; 1.02 pF rang at fast_hot
xcfol IDAC VEE cap_cmim w=26u l=32.4u

* unit arrays, 4 by 50 um (200 um2 at 0.5 V overdrive, 0.2% sigma)
* Keep every unit a separate instance, one for each cell of the common-centroid
* array, so that each gets its own mismatch draw. Never fold them into m=.
* bit 0
xunit0_01 drain0 bias VEE VEE sg13_hv_nmos w=4u l=50u

* bit 1
xunit1_01 drain1 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit1_02 drain1 bias VEE VEE sg13_hv_nmos w=4u l=50u

* bit 2
xunit2_01 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit2_02 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit2_03 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit2_04 drain2 bias VEE VEE sg13_hv_nmos w=4u l=50u

* bit 3
xunit3_01 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_02 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_03 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_04 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_05 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_06 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_07 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit3_08 drain3 bias VEE VEE sg13_hv_nmos w=4u l=50u

* bit 4
xunit4_01 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_02 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_03 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_04 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_05 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_06 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_07 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_08 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_09 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_10 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_11 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_12 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_13 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_14 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_15 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u
xunit4_16 drain4 bias VEE VEE sg13_hv_nmos w=4u l=50u

* group cascodes, one finger a unit
* Same finger density as xrefcas, so every unit drain sits at the reference Vgs.
xcas0 steer0 IDAC drain0 VEE sg13_hv_nmos w=1u l=1u m=1
xcas1 steer1 IDAC drain1 VEE sg13_hv_nmos w=1u l=1u m=2
xcas2 steer2 IDAC drain2 VEE sg13_hv_nmos w=1u l=1u m=4
xcas3 steer3 IDAC drain3 VEE sg13_hv_nmos w=1u l=1u m=8
xcas4 steer4 IDAC drain4 VEE sg13_hv_nmos w=1u l=1u m=16

* steering pairs, small because they load the LO nodes
xlop0 LOP clear0 steer0 VEE sg13_hv_nmos w=1u l=0.45u
xlon0 LON set0 steer0 VEE sg13_hv_nmos w=1u l=0.45u
xlop1 LOP clear1 steer1 VEE sg13_hv_nmos w=1u l=0.45u
xlon1 LON set1 steer1 VEE sg13_hv_nmos w=1u l=0.45u
xlop2 LOP clear2 steer2 VEE sg13_hv_nmos w=1u l=0.45u
xlon2 LON set2 steer2 VEE sg13_hv_nmos w=1u l=0.45u
xlop3 LOP clear3 steer3 VEE sg13_hv_nmos w=1u l=0.45u
xlon3 LON set3 steer3 VEE sg13_hv_nmos w=1u l=0.45u
xlop4 LOP clear4 steer4 VEE sg13_hv_nmos w=1u l=0.45u
xlon4 LON set4 steer4 VEE sg13_hv_nmos w=1u l=0.45u

* switch drivers, sized so that both steering gates have switched 0.25 ns after a code
* step from the 2 kohm pin drivers. Minimum devices took 0.6 ns, and the common source
* dropped while both gates were low and crept back over ns
xclearn0 clear0 T0 VEE VEE sg13_hv_nmos w=2u l=0.45u
xclearp0 clear0 T0 VCC VCC sg13_hv_pmos w=4u l=0.45u
xsetn0 set0 clear0 VEE VEE sg13_hv_nmos w=2u l=0.45u
xsetp0 set0 clear0 VCC VCC sg13_hv_pmos w=4u l=0.45u

xclearn1 clear1 T1 VEE VEE sg13_hv_nmos w=2u l=0.45u
xclearp1 clear1 T1 VCC VCC sg13_hv_pmos w=4u l=0.45u
xsetn1 set1 clear1 VEE VEE sg13_hv_nmos w=2u l=0.45u
xsetp1 set1 clear1 VCC VCC sg13_hv_pmos w=4u l=0.45u

xclearn2 clear2 T2 VEE VEE sg13_hv_nmos w=2u l=0.45u
xclearp2 clear2 T2 VCC VCC sg13_hv_pmos w=4u l=0.45u
xsetn2 set2 clear2 VEE VEE sg13_hv_nmos w=2u l=0.45u
xsetp2 set2 clear2 VCC VCC sg13_hv_pmos w=4u l=0.45u

xclearn3 clear3 T3 VEE VEE sg13_hv_nmos w=2u l=0.45u
xclearp3 clear3 T3 VCC VCC sg13_hv_pmos w=4u l=0.45u
xsetn3 set3 clear3 VEE VEE sg13_hv_nmos w=2u l=0.45u
xsetp3 set3 clear3 VCC VCC sg13_hv_pmos w=4u l=0.45u

xclearn4 clear4 T4 VEE VEE sg13_hv_nmos w=2u l=0.45u
xclearp4 clear4 T4 VCC VCC sg13_hv_pmos w=4u l=0.45u
xsetn4 set4 clear4 VEE VEE sg13_hv_nmos w=2u l=0.45u
xsetp4 set4 clear4 VCC VCC sg13_hv_pmos w=4u l=0.45u

.ends trimdac

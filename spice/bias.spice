* bias: IREF mirrors, sink gate lines, RF base reference, trim DAC reference
.subckt bias IREF NBT NBE NBEC NBC VBRF IDAC VDUM EN VCC VEE

* enable: a floating EN reads low, and the pull-down takes about 4 uA from a driver holding it
* high. The Schmitt trigger's thresholds sit near 0.37 and 0.63 of VCC, so a slow edge
* switches the bias once
xmpull EN VCC VEE VEE sg13_hv_nmos w=0.5u l=40u ng=1
xsp1 s1 EN VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1
xsp2 off EN s1 VCC sg13_hv_pmos w=2u l=0.5u ng=1
xsn2 off EN s2 VEE sg13_hv_nmos w=1u l=0.5u ng=1
xsn1 s2 EN VEE VEE sg13_hv_nmos w=1u l=0.5u ng=1
xsfn VCC off s2 VEE sg13_hv_nmos w=1u l=0.5u ng=1
xsfp VEE off s1 VCC sg13_hv_pmos w=1u l=0.5u ng=1
xion on off VEE VEE sg13_hv_nmos w=2u l=0.5u ng=1
xiop on off VCC VCC sg13_hv_pmos w=4u l=0.5u ng=1

* IREF pin to the reference through a switch, so that no reference current flows when off;
* every line is then held at its rail
xmsw IREF on NBC VEE sg13_hv_nmos w=20u l=0.5u ng=2
xmoft NBT off VEE VEE sg13_hv_nmos w=2u l=0.5u ng=1
xmofc NBC off VEE VEE sg13_hv_nmos w=2u l=0.5u ng=1
xmofe NBE off VEE VEE sg13_hv_nmos w=2u l=0.5u ng=1
xmofec NBEC off VEE VEE sg13_hv_nmos w=2u l=0.5u ng=1
xmofd IDAC off VEE VEE sg13_hv_nmos w=2u l=0.5u ng=1
xmonpd pd on VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1
xmonpc PBC on VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1
xmdum VDUM off VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1

* reference, low-voltage cascode; NBT is the RF tail gate line. Every l=1u copy uses the tail
* sinks' 100 um finger, since the current a um depends on the finger
xmrc NBT NBC nr VEE sg13_hv_nmos w=50u l=0.5u ng=1
xmref nr NBT VEE VEE sg13_hv_nmos w=100u l=1u ng=1
* NBC, the cascode line, is the top of 3.3 kohm of rppd that IREF crosses on its way to NBT:
* 0.335 V over NBT, so every l=1u mirror drain sits near 0.27 V, and IREF goes as 1/R_rppd, so
* the drop holds over process and temperature. At wake-up the two lines rise together with NBC
* ahead, so no copy runs on its gate line before its cascode is up (design note *The
* reference's cascode line at wake-up*)
xrc NBC NBT VEE rppd w=2u l=25.5u

* 100 uA copies for the PMOS mirror and the VBRF drop
xmcp pc NBT VEE VEE sg13_hv_nmos w=100u l=1u ng=1
xmcpc pd NBC pc VEE sg13_hv_nmos w=50u l=0.5u ng=1
xmca ac NBT VEE VEE sg13_hv_nmos w=100u l=1u ng=1
xmcac va NBC ac VEE sg13_hv_nmos w=50u l=0.5u ng=1
* PMOS mirror, 2 um long for output resistance at the 23:1 DAC copy, low-voltage cascode
xmpd pm pd VCC VCC sg13_hv_pmos w=100u l=2u ng=10
xmpdc pd PBC pm VCC sg13_hv_pmos w=25u l=0.5u ng=5
xmpe pe pd VCC VCC sg13_hv_pmos w=100u l=2u ng=10
xmpec NBE PBC pe VCC sg13_hv_pmos w=25u l=0.5u ng=5
xmpf pf pd VCC VCC sg13_hv_pmos w=100u l=2u ng=10
xmpfc NBEC PBC pf VCC sg13_hv_pmos w=25u l=0.5u ng=5
* 4.4 uA, four DAC units of 1.1 uA, from sixteen 2 um long devices, four strings of four in
* series, each its own mismatch draw. One 4.4 by 2 um copy gave 1.2% of current mismatch,
* the largest share of the DAC step's spread. A four-high stack carries 1.3% more than one
* device of the same overall W/L, so each is 4.34 um wide rather than 4.4 um
xmpi00 pi01 pd VCC VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi01 pi02 pd pi01 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi02 pi03 pd pi02 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi03 pi pd pi03 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi10 pi11 pd VCC VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi11 pi12 pd pi11 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi12 pi13 pd pi12 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi13 pi pd pi13 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi20 pi21 pd VCC VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi21 pi22 pd pi21 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi22 pi23 pd pi22 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi23 pi pd pi23 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi30 pi31 pd VCC VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi31 pi32 pd pi31 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi32 pi33 pd pi32 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpi33 pi pd pi33 VCC sg13_hv_pmos w=4.34u l=2u ng=1
xmpic IDAC PBC pi VCC sg13_hv_pmos w=1.1u l=0.5u ng=1
* IDAC precharge at wake-up: a follower from 0.59 VCC lifts the node to 1.0 to 1.5 V, so the
* 4.4 uA slews only the rest. Once the DAC reference runs, IDAC sits 0.45 V or more above
* the follower's source level and the follower is off
xrpa on pg VEE rhigh w=0.5u l=18u
xrpb pg VEE VEE rhigh w=0.5u l=26u
xmpre VCC pg IDAC VEE sg13_hv_nmos w=2u l=0.5u ng=1
* PMOS cascode line from a plain 40 uA copy of NBT, so that it comes down with NBT and needs no
* cascode of its own; 20% on the copy moves the line by about 50 mV
xmnb PBC NBT VEE VEE sg13_hv_nmos w=40u l=1u ng=1

* PBC: a cascode-density diode on 0.25 V of rppd below VCC, so the PMOS mirror's drains sit
* about 0.35 V under VCC
xrpd VCC ps VEE rppd w=4u l=96u
xmpbd PBC PBC ps VCC sg13_hv_pmos w=10u l=0.5u ng=1

* follower and buffer sink lines, low-voltage cascode. The sinks run at 10 uA a square
* (Vdsat 0.3 V) with their drains held 0.4 V up, under cascodes at 31 uA a square that
* keep the drain capacitance on the outputs as small as a single narrow sink had it
xmnec NBE NBEC ne VEE sg13_hv_nmos w=1.6u l=0.5u ng=1
xmne ne NBE VEE VEE sg13_hv_nmos w=5u l=0.5u ng=1
xmnd2 NBEC NBEC nes VEE sg13_hv_nmos w=1.6u l=0.5u ng=1
xrnd2 nes VEE VEE rppd w=2u l=30.8u

* VBRF: 0.85 V of rppd drop below VCC, then one Vbe, so the RF Vce tracks the quad's 2 Vbe.
* The follower's collector hangs on the drop's top part: xra1 carries the follower's 1.1 mA
* and the 100 uA copy (0.7 V), xra2 the copy alone (0.15 V). The collector then sits 0.15 V
* of the copy's current over the base, and Vce stays one Vbe plus that, whatever the follower
* carries or the copy overshoots. Each current is a copy of IREF, which goes as 1/R_rppd
xra1 VCC cb VEE rppd w=2u l=4.5u
xra2 cb va VEE rppd w=1u l=5.7u
* two drawn units at 0.55 mA each. With four, the core's trim bench lost its operating point
* at fast_hot
xqb1 cb va VBRF VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqb2 cb va VBRF VEE npn13G2 Nx=1 le=0.9u we=0.07u
* ten copies of xmne in its own 5 um finger, under a cascode in xmnec's 1.6 um finger, since
* the follower's current is part of VBRF's drop; five 10 um fingers gave 10.2 copies at 125 C
* and 8.9 at -40 C on the ff models
xmb bs NBE VEE VEE sg13_hv_nmos w=50u l=0.5u ng=10
xmbc VBRF NBEC bs VEE sg13_hv_nmos w=16u l=0.5u ng=10
xcb VBRF VEE cap_cmim w=20u l=20u
.ends bias

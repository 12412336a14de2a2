* ==============================================================================
* interposer.spice -- 3 mm coupled RLGC interposer trace model
* ==============================================================================
*
* Ten sections of 0.3 mm per line. Each section carries the DC resistance in
* series with a skin branch (rsk parallel lsk), the loop inductance with mutual
* coupling to its neighbours, capacitance to ground and to the neighbours, and a
* dielectric branch (rd in series with cd) beside the ground capacitance.
* Per millimetre: R 6.1 ohm, L 0.45 nH, Cg 0.12 pF, Cm 0.035 pF to each
* neighbour, k 0.30 adjacent and 0.10 to the far line.

* ------------------------------------------------------------------------------
* Pad and ESD capacitance
* ------------------------------------------------------------------------------
* The ESD pair sits inside the 150 fF. Its junctions give 35, 41 and 47 fF at
* mid-rail at ff, tt and ss (49 fF at tt with the pad at ground), and the
* capacitor holds the rest at ff. The kit's ESD variants are used because the
* plain diodes carry a 1 nOhm series resistance that stalls the transient at
* its first step. The n+ diode's sidewall is folded into its area, because that
* junction's model (php 0.2 V, mjsw 0.0009) stalls the transient at 0.1 V of
* forward bias. Its saturation current is then 20 % low, 6 mV of clamp.
.subckt pad_esd pad vio
xdup  pad vio sky130_fd_pr__diode_pd2nw_05v5_esd area=16   perim=36   $ two 8 x 1 um stripes, secondary ESD size
xddn  0   pad sky130_fd_pr__diode_pw2nd_05v5_esd area=16.9 perim=0    $ the same stripes, sidewall folded into the area
cpad  pad 0 116f                                                       $ pad, micro-bump and ESD wiring
.ends pad_esd

* ------------------------------------------------------------------------------
* One section of the three coupled lines
* ------------------------------------------------------------------------------
.subckt rlgc3_section a1 a2 a3 b1 b2 b3
.param rsec=1.82 rsk=0.9 lsk=0.10n lsec=0.135n cg=0.036p cm=0.0105p rdie=2k cdie=0.004p
r1  a1 s1 {rsec}
r2  a2 s2 {rsec}
r3  a3 s3 {rsec}
rk1 s1 t1 {rsk}
rk2 s2 t2 {rsk}
rk3 s3 t3 {rsk}
lk1 s1 t1 {lsk}
lk2 s2 t2 {lsk}
lk3 s3 t3 {lsk}
l1  t1 b1 {lsec}
l2  t2 b2 {lsec}
l3  t3 b3 {lsec}
k12 l1 l2 0.30
k23 l2 l3 0.30
k13 l1 l3 0.10
cg1 b1 0 {cg}
cg2 b2 0 {cg}
cg3 b3 0 {cg}
cm12 b1 b2 {cm}
cm23 b2 b3 {cm}
rd1 b1 d1 {rdie}
rd2 b2 d2 {rdie}
rd3 b3 d3 {rdie}
cd1 d1 0 {cdie}
cd2 d2 0 {cdie}
cd3 d3 0 {cdie}
.ends rlgc3_section

* ------------------------------------------------------------------------------
* Three coupled lines, victim in the middle
* ------------------------------------------------------------------------------
.subckt interposer3 a1 a2 a3 b1 b2 b3 vio
xpa1 a1 vio pad_esd
xpa2 a2 vio pad_esd
xpa3 a3 vio pad_esd
xs1  a1 a2 a3 n1_1 n1_2 n1_3 rlgc3_section
xs2  n1_1 n1_2 n1_3 n2_1 n2_2 n2_3 rlgc3_section
xs3  n2_1 n2_2 n2_3 n3_1 n3_2 n3_3 rlgc3_section
xs4  n3_1 n3_2 n3_3 n4_1 n4_2 n4_3 rlgc3_section
xs5  n4_1 n4_2 n4_3 n5_1 n5_2 n5_3 rlgc3_section
xs6  n5_1 n5_2 n5_3 n6_1 n6_2 n6_3 rlgc3_section
xs7  n6_1 n6_2 n6_3 n7_1 n7_2 n7_3 rlgc3_section
xs8  n7_1 n7_2 n7_3 n8_1 n8_2 n8_3 rlgc3_section
xs9  n8_1 n8_2 n8_3 n9_1 n9_2 n9_3 rlgc3_section
xs10 n9_1 n9_2 n9_3 b1 b2 b3 rlgc3_section
xpb1 b1 vio pad_esd
xpb2 b2 vio pad_esd
xpb3 b3 vio pad_esd
.ends interposer3

* ------------------------------------------------------------------------------
* Single strobe line
* ------------------------------------------------------------------------------
* The strobe runs on its own with ground shields on both sides, so it is the
* same section with the neighbours held at ground.
.subckt interposer1 a b vio
xline 0 a 0 0 b 0 vio interposer3
.ends interposer1

.subckt bias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdd vss

* POWER-DOWN INVERTER
XMPI pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* CORE
XMN1 nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2
XMN2 pg nb ns vss sg13_lv_nmos w=32u l=1u ng=8
XR1 ns vss vss rsil w=0.5u l=780u
XMP1 nb pg vdd vdd sg13_lv_pmos w=6u l=2u
XMP2 pg pg vdd vdd sg13_lv_pmos w=6u l=2u

* START-UP
XMS1 su pd vdd vdd sg13_lv_pmos w=0.3u l=10u
XMS2 su nb vss vss sg13_lv_nmos w=2u l=1u
XMS3 pg su vss vss sg13_lv_nmos w=1u l=0.5u
XMS4 su pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* POWER-DOWN CLAMPS
XMC1 pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMC2 nb pd vss vss sg13_lv_nmos w=1u l=0.13u
XMC3 no pd vss vss sg13_lv_nmos w=1u l=0.13u
XMC4 vg pd vss vss sg13_lv_nmos w=1u l=0.13u
XMC5 vcmi pd vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT MIRROR
XMP3 no pg vdd vdd sg13_lv_pmos w=6u l=2u
XMN3 no no vss vss sg13_lv_nmos w=2u l=2u
XMO1 ib1 no vss vss sg13_lv_nmos w=8u l=2u ng=4
XMO2 ib2 no vss vss sg13_lv_nmos w=4u l=2u ng=2
XMO3 ib3 no vss vss sg13_lv_nmos w=4u l=2u ng=2
XMO4 ib4 no vss vss sg13_lv_nmos w=2u l=2u
XMO5 ib5 no vss vss sg13_lv_nmos w=2u l=2u
XMO6 ib6 no vss vss sg13_lv_nmos w=2u l=2u
XMO7 ib7 no vss vss sg13_lv_nmos w=2u l=2u
XMO8 ib8 no vss vss sg13_lv_nmos w=2u l=2u

* VCMI
XMP4 vg pg vdd vdd sg13_lv_pmos w=6u l=2u
XMN5 vg vg vr vss sg13_lv_nmos w=4u l=1u
XR2 vr vss vss rppd w=0.5u l=115u
XMN6 vdd vg vcmi vss sg13_lv_nmos w=8u l=1u ng=2
XMN7 vcmi no vss vss sg13_lv_nmos w=4u l=2u ng=2
XC1 vcmi vss cap_cmim w=60u l=60u
XC2 vcmi vss cap_cmim w=60u l=60u
.ends bias

.subckt bias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdd vss

* POWER-DOWN INVERTER
XMPI pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u           ; drives four small gates, no timing need
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u         ; matches the PMOS

* CORE
* The NMOS pair is cascoded because drain-induced barrier lowering of the
* degenerated device moved the current by 7 % over the supply range.
XMN1 n1 nb vss vss sg13_lv_nmos w=8u l=1u ng=2          ; moderate inversion at 5 uA, IC about 1
XMN1C nb ncas n1 vss sg13_lv_nmos w=8u l=1u ng=2        ; cascode, same size as MN1
XMN2 n2 nb ns vss sg13_lv_nmos w=32u l=1u ng=8          ; K = 4
XMN2C pg ncas n2 vss sg13_lv_nmos w=32u l=1u ng=8       ; cascode, same size as MN2
XR1 ns vss vss rsil w=0.5u l=795u                       ; 5 uA from a 60 mV drop; +3100 ppm/K cancels its PTAT rise
XMP1 nb pg vdd vdd sg13_lv_pmos w=6u l=2u               ; 5 uA mirror, L = 2 um for low output conductance
XMP2 pg pg vdd vdd sg13_lv_pmos w=6u l=2u               ; diode, as MP1
XMP5 ncas pg vdd vdd sg13_lv_pmos w=1.5u l=2u           ; 1.25 uA for the cascode bias
XMD1 ncas ncas nd vss sg13_lv_nmos w=2u l=1u            ; same density as MN1, two Vgs give 0.6 V
XMD2 nd nd vss vss sg13_lv_nmos w=2u l=1u               ; as MD1

* START-UP
* su is held high in power-down so the injector acts at once on release,
* and MS5 keeps it from fighting the pg clamp meanwhile. Long lv NMOS leak
* about 15 nA/um at ff and 85 C, so MS2 is opened by the short MS6 in
* power-down rather than left with vdd across it.
XMS1 su pd vdd vdd sg13_lv_pmos w=0.15u l=20u           ; weak pull-up, under 0.2 uA
XMS2 su nb s2 vss sg13_lv_nmos w=8u l=1u ng=2           ; senses the core, sinks 5 uA when running
XMS3 pg su sx vss sg13_lv_nmos w=1u l=0.5u              ; injector, tens of uA while su is high
XMS5 sx pdb vss vss sg13_lv_nmos w=1u l=0.13u           ; opens the injector in power-down
XMS6 s2 pdb vss vss sg13_lv_nmos w=1u l=0.13u           ; opens MS2 in power-down
XMS4 su pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; presets su in power-down

* POWER-DOWN CLAMPS
XMC1 pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u           ; minimum switch, static node
XMC2 nb pd vss vss sg13_lv_nmos w=1u l=0.13u            ; as MC1
XMC3 ncas pd vss vss sg13_lv_nmos w=1u l=0.13u          ; as MC1
XMC4 nc pd vss vss sg13_lv_nmos w=1u l=0.13u            ; as MC1
XMC5 no pd vss vss sg13_lv_nmos w=1u l=0.13u            ; as MC1
XMC6 vg pd vss vss sg13_lv_nmos w=1u l=0.13u            ; as MC1

* OUTPUT MIRROR
* Stacked-diode cascode, so every output sits at the diode's drain voltage.
XMP3 nc pg vdd vdd sg13_lv_pmos w=6u l=2u               ; 5 uA reference, as MP1
XMN3C nc nc no vss sg13_lv_nmos w=2u l=1u               ; cascode diode, outputs stay saturated down to 0.5 V
XMN3 no no vss vss sg13_lv_nmos w=2u l=2u               ; unit, 5 uA
XMO1 ib1 nc x1 vss sg13_lv_nmos w=8u l=1u ng=4          ; 4 units, 20 uA
XMB1 x1 no vss vss sg13_lv_nmos w=8u l=2u ng=4          ; 4 units
XMO2 ib2 nc x2 vss sg13_lv_nmos w=4u l=1u ng=2          ; 2 units, 10 uA
XMB2 x2 no vss vss sg13_lv_nmos w=4u l=2u ng=2          ; 2 units
XMO3 ib3 nc x3 vss sg13_lv_nmos w=4u l=1u ng=2          ; 2 units, 10 uA
XMB3 x3 no vss vss sg13_lv_nmos w=4u l=2u ng=2          ; 2 units
XMO4 ib4 nc x4 vss sg13_lv_nmos w=2u l=1u               ; 1 unit, 5 uA
XMB4 x4 no vss vss sg13_lv_nmos w=2u l=2u               ; 1 unit
XMO5 ib5 nc x5 vss sg13_lv_nmos w=2u l=1u               ; 1 unit
XMB5 x5 no vss vss sg13_lv_nmos w=2u l=2u               ; 1 unit
XMO6 ib6 nc x6 vss sg13_lv_nmos w=2u l=1u               ; 1 unit
XMB6 x6 no vss vss sg13_lv_nmos w=2u l=2u               ; 1 unit
XMO7 ib7 nc x7 vss sg13_lv_nmos w=2u l=1u               ; 1 unit
XMB7 x7 no vss vss sg13_lv_nmos w=2u l=2u               ; 1 unit
XMO8 ib8 nc x8 vss sg13_lv_nmos w=2u l=1u               ; 1 unit
XMB8 x8 no vss vss sg13_lv_nmos w=2u l=2u               ; 1 unit

* VCMI
* vcmi = 5 uA x rppd tracks the core, whose current is a drop over rsil.
* vcmi is pulled to ground in power-down, and the follower's drain is opened so
* that it does not leak with the full supply across it. The sink carries 40 uA,
* because the top plates dump their charge on vcmi at the first sampling phases
* and a 10 uA sink took five CLK periods to bring vcmi back, which every stage
* saw as a slowly moving offset.
XMP4 vg pg vdd vdd sg13_lv_pmos w=6u l=2u               ; 5 uA, as MP1
XMN5 vg vg vr vss sg13_lv_nmos w=4u l=1u                ; replica of the follower at half its width
XR2 vr vss vss rppd w=0.5u l=110u                       ; 0.3 V at 5 uA
XMPH vfd pd vdd vdd sg13_lv_pmos w=8u l=0.5u            ; header, under 30 mV at 40 uA, long gate against leakage
XMN6 vfd vg vcmi vss sg13_lv_nmos w=32u l=1u ng=8       ; follower, 40 uA at the replica's density, 1/gm under 1 kohm
XMC7 vcmi pd vss vss sg13_lv_nmos w=1u l=0.13u          ; ground in power-down, no voltage across it then
XMN7 vcmi nc x9 vss sg13_lv_nmos w=16u l=1u ng=8        ; 8 units, 40 uA sink
XMB9 x9 no vss vss sg13_lv_nmos w=16u l=2u ng=8         ; 8 units
XC1 vcmi vss cap_cmim w=60u l=60u                       ; 5.4 pF, holds vcmi while the top plates load it
XC2 vcmi vss cap_cmim w=60u l=60u                       ; as XC1

* WIRE LOADS
XCW1 pg vss cparasitic c=20f
XCW2 nb vss cparasitic c=20f
XCW3 nc vss cparasitic c=30f
XCW4 no vss cparasitic c=30f
XCW5 vcmi vss cparasitic c=150f
XCW6 ncas vss cparasitic c=10f
.ends bias

* OUTPUT DRIVER
* in is the active-low request. The true output takes three stages and the
* complement two, sized so that both edges leave together into 1 pF.
.subckt phases_drive in out outb vdd vss
XMN1 n1 in vss vss sg13_lv_nmos w=2u l=0.13u            ; fan-out 6 from the request gate
XMP1 n1 in vdd vdd sg13_lv_pmos w=4u l=0.13u            ; twice the NMOS for equal edges
XMN2 n2 n1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4      ; fan-out 6
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4      ; twice the NMOS
XMN3 out n2 vss vss sg13_lv_nmos w=48u l=0.13u ng=16    ; 1 pF in under 200 ps at ss, 1.14 V, 85 C
XMP3 out n2 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=32    ; twice the NMOS
XMN4 m1 in vss vss sg13_lv_nmos w=4u l=0.13u            ; fan-out 12, matches the three-stage path
XMP4 m1 in vdd vdd sg13_lv_pmos w=8u l=0.13u            ; twice the NMOS
XMN5 outb m1 vss vss sg13_lv_nmos w=48u l=0.13u ng=16   ; as MN3
XMP5 outb m1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=32   ; as MP3
XCW1 n2 vss cparasitic c=15f
XCW2 m1 vss cparasitic c=15f
.ends phases_drive

* STROBE DRIVER
.subckt phases_strobe in out vdd vss
XMN1 n1 in vss vss sg13_lv_nmos w=12u l=0.13u ng=4      ; fan-out 6
XMP1 n1 in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4      ; twice the NMOS
XMN2 out n1 vss vss sg13_lv_nmos w=48u l=0.13u ng=16    ; 1 pF in under 200 ps at ss, 1.14 V, 85 C
XMP2 out n1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=32    ; twice the NMOS
XCW1 n1 vss cparasitic c=15f
.ends phases_strobe

.subckt phases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 pdk pdkb vdd vss

* CLOCK INPUT
Xckb ckb clk vdd vss sg13g2_inv_2
Xck ck ckb vdd vss sg13g2_inv_2

* RELEASE SYNCHRONISER
* Power-down resets the three flip-flops at once. Release takes three rising
* CLK edges, so pdk falls just after a rising edge and the first phase is a
* whole p1.
Xpdn pdn pd vdd vss sg13g2_inv_1
Xff1 q1 q1n ck vdd pdn vdd vss sg13g2_dfrbp_1
Xff2 q2 q2n ck q1 pdn vdd vss sg13g2_dfrbp_1
Xff3 q3 hold ck q2 pdn vdd vss sg13g2_dfrbp_1

* NON-OVERLAP
* Each request waits for the other phase's output to fall, delayed by about
* 0.5 ns, which with the gates and driver sets the 1 ns gap.
Xreq1 a1 ckb f2 hold vdd vss sg13g2_nor3_2
Xreq2 a2 ck f1 hold vdd vss sg13g2_nor3_2
Xfb1 h1 p1 vdd vss sg13g2_dlygate4sd3_1
Xfb1b f1 h1 vdd vss sg13g2_dlygate4sd1_1
Xfb2 h2 p2 vdd vss sg13g2_dlygate4sd3_1
Xfb2b f2 h2 vdd vss sg13g2_dlygate4sd1_1

* EARLY PHASES
* p1 falls when the delayed request falls, 0.5 ns after p1e. The early path
* uses the same gate with a grounded input, so both rising edges match.
Xdly1a d1 a1 vdd vss sg13g2_dlygate4sd3_1
Xdly1b a1d d1 vdd vss sg13g2_dlygate4sd1_1
Xdly2a d2 a2 vdd vss sg13g2_dlygate4sd3_1
Xdly2b a2d d2 vdd vss sg13g2_dlygate4sd1_1
Xx1 x1 a1 a1d vdd vss sg13g2_nor2_2
Xx1e x1e a1 vss vdd vss sg13g2_nor2_2
Xx2 x2 a2 a2d vdd vss sg13g2_nor2_2
Xx2e x2e a2 vss vdd vss sg13g2_nor2_2

* PHASE DRIVERS
Xdrv1 x1 p1 p1b vdd vss phases_drive
Xdrv1e x1e p1e p1eb vdd vss phases_drive
Xdrv2 x2 p2 p2b vdd vss phases_drive
Xdrv2e x2e p2e p2eb vdd vss phases_drive

* STROBES
* A latch set by power-down keeps each strobe low until its early phase has
* risen once, so release gives no strobe before the first decision.
Xe1 e1 x1e vdd vss sg13g2_inv_2
Xe2 e2 x2e vdd vss sg13g2_inv_2
Xl1q g1 e1 g1b vdd vss sg13g2_nor2_1
Xl1b g1b hold g1 vdd vss sg13g2_nor2_1
Xl2q g2 e2 g2b vdd vss sg13g2_nor2_1
Xl2b g2b hold g2 vdd vss sg13g2_nor2_1
Xs1 s1 e1 g1 hold vdd vss sg13g2_nor3_2
Xs2 s2 e2 g2 hold vdd vss sg13g2_nor3_2
Xdst1 s1 st1 vdd vss phases_strobe
Xdst2 s2 st2 vdd vss phases_strobe

* POWER-DOWN OUTPUTS
Xh1 hn hold vdd vss sg13g2_inv_2
Xdpd hn pdk pdkb vdd vss phases_drive

* WIRE LOADS
XCW1 ck vss cparasitic c=10f
XCW2 ckb vss cparasitic c=10f
XCW3 hold vss cparasitic c=15f
.ends phases

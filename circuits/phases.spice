* DELAY
* Two inverters, about 0.5 ns for a falling input (about 0.1 ns for a rising
* one, which no path times). The slow pull-up of the first inverter sets the
* delay; it replaces a dlygate4sd3 + dlygate4sd1 pair (16 devices) and stays
* within -7 % (ss, -20 C) and +10 % (ff, 85 C) of it (falling edge, into a
* nor3_2 input).
.subckt phases_delay in out vdd vss
XMN1 m in vss vss sg13_lv_nmos w=0.42u l=0.5u           ; rising input: about 0.1 ns, only needs to be well under a half period
XMP1 m in vdd vdd sg13_lv_pmos w=0.42u l=1.22u          ; falling input: 0.5 ns at typical, the delay that counts
XMN2 out m vss vss sg13_lv_nmos w=0.74u l=0.13u         ; restores the edge, as inv_1
XMP2 out m vdd vdd sg13_lv_pmos w=1.12u l=0.13u         ; as inv_1
.ends phases_delay

* FLIP-FLOP
* Rising-edge master-slave flip-flop with an asynchronous clear (r high, rn low
* gives q = 0). Transmission gates and clocked feedback inverters run from the
* shared ck/ckb, so the cell has no clock buffers of its own: 20 devices against
* 34 of sg13g2_dfrbp_1. ck lags ckb by one inverter, so after a rising CLK edge
* both PMOS pass gates conduct for that long; the path from one flip-flop's
* slave through the next one's master is longer (pass gate, NOR, pass gate).
.subckt phases_dff d q ck ckb r rn vdd vss
XTN1 d ckb a vss sg13_lv_nmos w=0.5u l=0.13u            ; master input, open while ck is low
XTP1 d ck a vdd sg13_lv_pmos w=0.5u l=0.13u
Xm b a rn vdd vss sg13g2_nand2_1                        ; clear forces b high
XFP1 a ckb f1 vdd sg13_lv_pmos w=0.42u l=0.13u          ; master keeper, on while ck is high
XFP2 f1 b vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XFN1 a ck f2 vss sg13_lv_nmos w=0.42u l=0.13u
XFN2 f2 b vss vss sg13_lv_nmos w=0.42u l=0.13u
XTN2 b ck c vss sg13_lv_nmos w=0.5u l=0.13u             ; slave input, open while ck is high
XTP2 b ckb c vdd sg13_lv_pmos w=0.5u l=0.13u
Xs q c r vdd vss sg13g2_nor2_1                          ; clear forces q low
XFP3 c ck f3 vdd sg13_lv_pmos w=0.42u l=0.13u           ; slave keeper, on while ck is low
XFP4 f3 q vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XFN3 c ckb f4 vss sg13_lv_nmos w=0.42u l=0.13u
XFN4 f4 q vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends phases_dff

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
Xff1 vdd q1 ck ckb pd pdn vdd vss phases_dff
Xff2 q1 q2 ck ckb pd pdn vdd vss phases_dff
Xff3 q2 q3 ck ckb pd pdn vdd vss phases_dff
Xhold hold q3 vdd vss sg13g2_inv_1

* NON-OVERLAP
* Each request waits for the other phase's output to fall, delayed by about
* 0.5 ns, which with the gates and driver sets the 1 ns gap.
Xreq1 a1 ckb f2 hold vdd vss sg13g2_nor3_2
Xreq2 a2 ck f1 hold vdd vss sg13g2_nor3_2
Xfb1 p1 f1 vdd vss phases_delay
Xfb2 p2 f2 vdd vss phases_delay

* EARLY PHASES
* p1 falls when the delayed request falls, 0.5 ns after p1e. The early path
* uses the same gate with a grounded input, so both rising edges match.
Xdly1 a1 a1d vdd vss phases_delay
Xdly2 a2 a2d vdd vss phases_delay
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

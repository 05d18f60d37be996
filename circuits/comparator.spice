.subckt comparator inp inn vrefp vrefn ps psb pseb rp rn outp outn vdd vss

* INPUT TRACKING
XTNp inp ps bpp vss sg13_lv_nmos w=1.5u l=0.5u    ; long gate for a lower threshold at mid-supply, tau under 0.6 ns at ss
XTPp inp psb bpp vdd sg13_lv_pmos w=1.5u l=0.5u   ; pairs with XTNp
XTNn inn ps bpn vss sg13_lv_nmos w=1.5u l=0.5u    ; as XTNp
XTPn inn psb bpn vdd sg13_lv_pmos w=1.5u l=0.5u   ; as XTPp

* GATE RESET AND BOTTOM PLATE SWITCHES
XGp gp pseb vdd vdd sg13_lv_pmos w=1u l=0.13u     ; passes VDD only, opens on the sampling edge
XGn gn pseb vdd vdd sg13_lv_pmos w=1u l=0.13u     ; as XGp
XBp bpp psb vss vss sg13_lv_nmos w=2u l=0.13u     ; passes 0 V only, 30 ps against 30 fF
XBn bpn psb vss vss sg13_lv_nmos w=2u l=0.13u     ; as XBp

* THRESHOLD CAPACITORS
XCip gp bpp cap_cmim w=1.3u l=1.3u m=8            ; 8 units of 2.7 fF, input load about 25 fF
XCin gn bpn cap_cmim w=1.3u l=1.3u m=8            ; as XCip
XCrp gp rpl cap_cmim w=1.3u l=1.3u m=1            ; Cr/Cin = 1/8, plates swing by Vr in opposite directions, Vr/4 threshold
XCrn gn rnl cap_cmim w=1.3u l=1.3u m=1            ; as XCrp

* REFERENCE PLATE DRIVERS
XUp rpl rp vrefp vdd sg13_lv_pmos w=1.5u l=0.13u  ; passes VREFP, settles 8 fF before the tail opens
XUn rpl rp vrefn vss sg13_lv_nmos w=1u l=0.13u    ; passes VREFN
XDp rnl rn vrefp vdd sg13_lv_pmos w=1.5u l=0.13u  ; as XUp
XDn rnl rn vrefn vss sg13_lv_nmos w=1u l=0.13u    ; as XUn

* FIRING DELAY
XFn fire ps vss vss sg13_lv_nmos w=0.5u l=0.25u ng=2 ; slow edge lets the plates settle first, two fingers keep fire on the centre line
XFp fire ps vdd vdd sg13_lv_pmos w=0.7u l=0.25u ng=2 ; as XFn

* STRONGARM
XT ts fire vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ; tail, regeneration within 0.5 ns at ss
XI1 x1 gp ts vss sg13_lv_nmos w=4u l=0.4u ng=2    ; 1.6 um2, 4.4 mV pair sigma before attenuation
XI2 x2 gn ts vss sg13_lv_nmos w=4u l=0.4u ng=2    ; as XI1
XL1 o1 o2 x1 vss sg13_lv_nmos w=3u l=0.2u ng=2    ; latch, L above minimum for matching
XL2 o2 o1 x2 vss sg13_lv_nmos w=3u l=0.2u ng=2    ; as XL1
XL3 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2   ; latch, L above minimum for matching
XL4 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2   ; as XL3
XR1 x1 fire vdd vdd sg13_lv_pmos w=0.7u l=0.13u   ; precharge, 10 fF in under 1 ns
XR2 x2 fire vdd vdd sg13_lv_pmos w=0.7u l=0.13u   ; as XR1
XR3 o1 fire vdd vdd sg13_lv_pmos w=0.7u l=0.13u   ; as XR1
XR4 o2 fire vdd vdd sg13_lv_pmos w=0.7u l=0.13u   ; as XR1

* LATCH BUFFERS
XBn1 i1 o1 vss vss sg13_lv_nmos w=0.7u l=0.13u    ; keeps the latch state off the StrongARM outputs, which would skew them
XBp1 i1 o1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; as XBn1
XBn2 i2 o2 vss vss sg13_lv_nmos w=0.7u l=0.13u    ; as XBn1
XBp2 i2 o2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; as XBn1

* SR LATCH
XNp1 np i1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, 30 fF in 150 ps at ss
XNp2 outp outn np vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XNp1
XNn1 outp i1 vss vss sg13_lv_nmos w=1.2u l=0.13u  ; pull-down of NOR
XNn2 outp outn vss vss sg13_lv_nmos w=1.2u l=0.13u ; as XNn1
XNp3 nn i2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XNp1
XNp4 outn outp nn vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XNp1
XNn3 outn i2 vss vss sg13_lv_nmos w=1.2u l=0.13u  ; as XNn1
XNn4 outn outp vss vss sg13_lv_nmos w=1.2u l=0.13u ; as XNn1
.ends comparator

.subckt mdac_s1 inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab vdd vss

* DECISION DECODE
xnd   nd   dh dl vdd vss sg13g2_nand2_1

* DITHER CONTROL LATCHES
* Transparent while ps is high, so q, SEL and polarity hold through amplification
xlqn  q    ps  ql   vss sg13_lv_nmos w=0.5u l=0.13u       ; input buffer settles the node within 0.1 ns
xlqp  q    psb ql   vdd sg13_lv_pmos w=0.5u l=0.13u
xlqi  qlb  ql  vdd vss sg13g2_inv_1
xlqf1 ql   ps  kq1  vdd sg13_lv_pmos w=0.42u l=0.13u      ; minimum, only holds the node
xlqf2 kq1  qlb vdd  vdd sg13_lv_pmos w=0.42u l=0.13u
xlqf3 ql   psb kq2  vss sg13_lv_nmos w=0.42u l=0.13u
xlqf4 kq2  qlb vss  vss sg13_lv_nmos w=0.42u l=0.13u
xl0n  sel0 ps  sl0  vss sg13_lv_nmos w=0.5u l=0.13u
xl0p  sel0 psb sl0  vdd sg13_lv_pmos w=0.5u l=0.13u
xl0i  sl0b sl0 vdd vss sg13g2_inv_1
xl0f1 sl0  ps  ks1  vdd sg13_lv_pmos w=0.42u l=0.13u
xl0f2 ks1  sl0b vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xl0f3 sl0  psb ks2  vss sg13_lv_nmos w=0.42u l=0.13u
xl0f4 ks2  sl0b vss vss sg13_lv_nmos w=0.42u l=0.13u
xl1n  sel1 ps  sl1  vss sg13_lv_nmos w=0.5u l=0.13u
xl1p  sel1 psb sl1  vdd sg13_lv_pmos w=0.5u l=0.13u
xl1i  sl1b sl1 vdd vss sg13g2_inv_1
xl1f1 sl1  ps  kt1  vdd sg13_lv_pmos w=0.42u l=0.13u
xl1f2 kt1  sl1b vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xl1f3 sl1  psb kt2  vss sg13_lv_nmos w=0.42u l=0.13u
xl1f4 kt2  sl1b vss vss sg13_lv_nmos w=0.42u l=0.13u
xlpn  pol  ps  poll vss sg13_lv_nmos w=0.5u l=0.13u
xlpp  pol  psb poll vdd sg13_lv_pmos w=0.5u l=0.13u
xlpi  polb poll vdd vss sg13g2_inv_1
xlpf1 poll ps  kp1  vdd sg13_lv_pmos w=0.42u l=0.13u
xlpf2 kp1  polb vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xlpf3 poll psb kp2  vss sg13_lv_nmos w=0.42u l=0.13u
xlpf4 kp2  polb vss vss sg13_lv_nmos w=0.42u l=0.13u

* FRAGMENT SELECT
xs0 s0 sl0  sl1  vdd vss sg13g2_nor2_1
xs1 s1 sl0b sl1  vdd vss sg13g2_nor2_1
xs2 s2 sl0  sl1b vdd vss sg13g2_nor2_1
xs3 s3 sl0b sl1b vdd vss sg13g2_nor2_1

* PHASE-GATED LEVELS
xpau  pau  pab nd vdd vss sg13g2_nor2_1
xpad  pad  pab dh dl vdd vss sg13g2_nor3_1
xzn1  pazb dh  za1  vss sg13_lv_nmos w=0.74u l=0.13u      ; OAI211, about 0.2 ns into 4 NAND inputs
xzn2  pazb dl  za1  vss sg13_lv_nmos w=0.74u l=0.13u
xzn3  za1  pa  za2  vss sg13_lv_nmos w=0.74u l=0.13u
xzn4  za2  nd  vss  vss sg13_lv_nmos w=0.74u l=0.13u
xzp1  pazb dh  za3  vdd sg13_lv_pmos w=1.12u l=0.13u      ; two in series, as nor2_1
xzp2  za3  dl  vdd  vdd sg13_lv_pmos w=1.12u l=0.13u
xzp3  pazb pa  vdd  vdd sg13_lv_pmos w=0.74u l=0.13u
xzp4  pazb nd  vdd  vdd sg13_lv_pmos w=0.74u l=0.13u
xpaz  paz  pazb vdd vss sg13g2_inv_1
xpatp patp pazb qlb poll vdd vss sg13g2_nor3_1
xpatn patn pazb qlb polb vdd vss sg13g2_nor3_1

* FRAGMENTS
xf0 inp inn gp gn sump sumn vrefp vrefn s0 ql pau pad paz patp patn vdd vss mdac_fragment_s1
xf1 inp inn gp gn sump sumn vrefp vrefn s1 ql pau pad paz patp patn vdd vss mdac_fragment_s1
xf2 inp inn gp gn sump sumn vrefp vrefn s2 ql pau pad paz patp patn vdd vss mdac_fragment_s1
xf3 inp inn gp gn sump sumn vrefp vrefn s3 ql pau pad paz patp patn vdd vss mdac_fragment_s1

* FEEDBACK GROUP
* Each feedback switch is drawn as four equal parts, one under each feedback column.
xcfp0 sump cfp cap_cmim w=9.08u l=9.08u
xcfp1 sump cfp cap_cmim w=9.08u l=9.08u
xcfp2 sump cfp cap_cmim w=9.08u l=9.08u
xcfp3 sump cfp cap_cmim w=9.08u l=9.08u
xcfn0 sumn cfn cap_cmim w=9.08u l=9.08u
xcfn1 sumn cfn cap_cmim w=9.08u l=9.08u
xcfn2 sumn cfn cap_cmim w=9.08u l=9.08u
xcfn3 sumn cfn cap_cmim w=9.08u l=9.08u
xfbpn cfp pa  outp vss sg13_lv_nmos w=10u l=0.5u          ; Ron about 200 ohm at mid swing, slow cold, against 0.5 pF
xfbpp cfp pab outp vdd sg13_lv_pmos w=20u l=0.5u          ; pairs the NMOS near 0.97 V
xfbnn cfn pa  outn vss sg13_lv_nmos w=10u l=0.5u
xfbnp cfn pab outn vdd sg13_lv_pmos w=20u l=0.5u

* TOP PLATES
xtpp sump pse vcmi vss sg13_lv_nmos w=4u l=0.13u          ; passes 0.3 V with 0.84 V of drive, settles 1 pF well inside 48 ns
xtpn sumn pse vcmi vss sg13_lv_nmos w=4u l=0.13u

* OUTPUT RESET
xorn outp ps  outn vss sg13_lv_nmos w=2u l=0.5u           ; only the differential charge of the output wires
xorp outp psb outn vdd sg13_lv_pmos w=4u l=0.5u
.ends mdac_s1

.subckt mdac_fragment_s1 inp inn gp gn sump sumn vrefp vrefn sel ql pau pad paz patp patn vdd vss
* level decode
xupb  upb  patp sel pau vdd vss sg13g2_a21oi_1
xdnb  dnb  patn sel pad vdd vss sg13g2_a21oi_1
xup   up   upb vdd vss sg13g2_inv_1
xdn   dn   dnb vdd vss sg13g2_inv_1
xqs   qsb  ql sel vdd vss sg13g2_nand2_1
xzb   zb   paz qsb vdd vss sg13g2_nand2_1
xz    z    zb vdd vss sg13g2_inv_1

* capacitors, bottom plates on the switch side
xcp sump bp cap_cmim w=9.08u l=9.08u
xcn sumn bn cap_cmim w=9.08u l=9.08u

* sampling, gate from the side's bootstrap
xsp bp gp inp vss sg13_lv_nmos w=2u l=0.13u               ; 125 fF in 60 ps with the boosted gate
xsn bn gn inn vss sg13_lv_nmos w=2u l=0.13u

* references: P plate to VREFP on up, N plate to VREFP on down
xrpp bp upb vrefp vdd sg13_lv_pmos w=4u l=0.13u           ; passes 0.97 V with 0.97 V of drive
xrpn bp dn  vrefn vss sg13_lv_nmos w=2u l=0.13u           ; passes 0.17 V with 0.97 V of drive
xrnp bn dnb vrefp vdd sg13_lv_pmos w=4u l=0.13u
xrnn bn up  vrefn vss sg13_lv_nmos w=2u l=0.13u

* zero level: P and N plates shorted, near the input common mode
xzn bp z  bn vss sg13_lv_nmos w=2u l=1u                   ; long device, threshold lower at mid supply
xzp bp zb bn vdd sg13_lv_pmos w=4u l=1u
.ends mdac_fragment_s1

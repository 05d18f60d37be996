.subckt mdac_cal inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab vdd vss wc=9.08 sw=1 cpb=8f

* DECISION DECODE
* up: both comparators high, down: both low, zero otherwise
xup   up   dh dl vdd vss sg13g2_and2_1
xdown down dh dl vdd vss sg13g2_nor2_1
xzero zero up down vdd vss sg13g2_nor2_1

* DITHER CONTROL LATCHES
* Transparent in sampling, so q, SEL and polarity hold from the end of sampling
* through amplification while the logic already moves on.
xlq   ql   q    ps vdd vss sg13g2_dlhq_1
xls0  sl0  sel0 ps vdd vss sg13g2_dlhq_1
xls1  sl1  sel1 ps vdd vss sg13g2_dlhq_1
xlpol poll pol  ps vdd vss sg13g2_dlhq_1
xpolb polb poll vdd vss sg13g2_inv_1

* FRAGMENT SELECT
xs0 s0 sl1 sl0 vdd vss sg13g2_nor2_1
xs1 s1 sl1 sl0 vdd vss sg13g2_nor2b_1
xs2 s2 sl0 sl1 vdd vss sg13g2_nor2b_1
xs3 s3 sl0 sl1 vdd vss sg13g2_and2_1

* PHASE-GATED LEVELS
xqz   qz   zero ql vdd vss sg13g2_and2_1
xpau  pau  pa up vdd vss sg13g2_and2_1
xpad  pad  pa down vdd vss sg13g2_and2_1
xpaz  paz  pa zero vdd vss sg13g2_and2_1
xpatp patp pa qz polb vdd vss sg13g2_and3_1
xpatn patn pa qz poll vdd vss sg13g2_and3_1

* FRAGMENTS
xf0 inp inn gp gn sump sumn vrefp vrefn s0 ql pau pad paz patp patn vdd vss mdac_fragment wc={wc} sw={sw} cpb={cpb}
xf1 inp inn gp gn sump sumn vrefp vrefn s1 ql pau pad paz patp patn vdd vss mdac_fragment wc={wc} sw={sw} cpb={cpb}
xf2 inp inn gp gn sump sumn vrefp vrefn s2 ql pau pad paz patp patn vdd vss mdac_fragment wc={wc} sw={sw} cpb={cpb}
xf3 inp inn gp gn sump sumn vrefp vrefn s3 ql pau pad paz patp patn vdd vss mdac_fragment wc={wc} sw={sw} cpb={cpb}

* FEEDBACK GROUP
* Four fragments in parallel. The bootstrap main switch samples the input on cfp/cfn.
xcfp0 sump cfp cap_cmim w={wc*1u} l={wc*1u}
xcfp1 sump cfp cap_cmim w={wc*1u} l={wc*1u}
xcfp2 sump cfp cap_cmim w={wc*1u} l={wc*1u}
xcfp3 sump cfp cap_cmim w={wc*1u} l={wc*1u}
xcfn0 sumn cfn cap_cmim w={wc*1u} l={wc*1u}
xcfn1 sumn cfn cap_cmim w={wc*1u} l={wc*1u}
xcfn2 sumn cfn cap_cmim w={wc*1u} l={wc*1u}
xcfn3 sumn cfn cap_cmim w={wc*1u} l={wc*1u}
xpcfp cfp vss cparasitic c={4*cpb}
xpcfn cfn vss cparasitic c={4*cpb}

* Feedback switch carries the full output swing, so a long-device gate
xfbpn cfp pa  outp vss sg13_lv_nmos w={10u*sw} l=0.5u    ; Ron about 200 ohm at mid swing, slow cold, against 0.5 pF
xfbpp cfp pab outp vdd sg13_lv_pmos w={20u*sw} l=0.5u    ; pairs the NMOS near 0.97 V
xfbnn cfn pa  outn vss sg13_lv_nmos w={10u*sw} l=0.5u
xfbnp cfn pab outn vdd sg13_lv_pmos w={20u*sw} l=0.5u

* TOP PLATES
xtpp sump pse vcmi vss sg13_lv_nmos w={4u*sw} l=0.13u     ; passes 0.3 V with 0.84 V of gate drive, settles 1 pF well inside 48 ns
xtpn sumn pse vcmi vss sg13_lv_nmos w={4u*sw} l=0.13u
xpsp sump vss cparasitic c={2*cpb}
xpsn sumn vss cparasitic c={2*cpb}

* OUTPUT RESET
* Holds the OTA out of saturation while the stage samples
xorn outp ps  outn vss sg13_lv_nmos w=2u l=0.5u          ; only the differential charge of the output wires
xorp outp psb outn vdd sg13_lv_pmos w=4u l=0.5u
xpop outp vss cparasitic c=20f
xpon outn vss cparasitic c=20f
.ends mdac_cal

.subckt mdac_fragment inp inn gp gn sump sumn vrefp vrefn sel ql pau pad paz patp patn vdd vss wc=9.08 sw=1 cpb=8f
* level decode
xupb  upb  patp sel pau vdd vss sg13g2_a21oi_1
xdnb  dnb  patn sel pad vdd vss sg13g2_a21oi_1
xup   up   upb vdd vss sg13g2_inv_1
xdn   dn   dnb vdd vss sg13g2_inv_1
xqs   qsb  ql sel vdd vss sg13g2_nand2_1
xzb   zb   paz qsb vdd vss sg13g2_nand2_1
xz    z    zb vdd vss sg13g2_inv_1

* capacitors, bottom plates on the switch side
xcp sump bp cap_cmim w={wc*1u} l={wc*1u}
xcn sumn bn cap_cmim w={wc*1u} l={wc*1u}
xpbp bp vss cparasitic c={cpb}
xpbn bn vss cparasitic c={cpb}

* sampling, gate from the side's bootstrap
xsp bp gp inp vss sg13_lv_nmos w={2u*sw} l=0.13u          ; 125 fF in 60 ps with the boosted gate
xsn bn gn inn vss sg13_lv_nmos w={2u*sw} l=0.13u

* references: P plate to VREFP on up, N plate to VREFP on down
xrpp bp upb vrefp vdd sg13_lv_pmos w={4u*sw} l=0.13u      ; passes 0.97 V with 0.97 V of drive
xrpn bp dn  vrefn vss sg13_lv_nmos w={2u*sw} l=0.13u      ; passes 0.17 V with 0.97 V of drive
xrnp bn dnb vrefp vdd sg13_lv_pmos w={4u*sw} l=0.13u
xrnn bn up  vrefn vss sg13_lv_nmos w={2u*sw} l=0.13u

* zero level: P and N plates shorted, near the input common mode
xzn bp z  bn vss sg13_lv_nmos w={2u*sw} l=1u              ; long device, threshold lower at mid supply
xzp bp zb bn vdd sg13_lv_pmos w={4u*sw} l=1u
.ends mdac_fragment

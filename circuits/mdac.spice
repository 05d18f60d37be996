.subckt mdac inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl
+ ps psb pse pseb pa pab vdd vss wc=9.08 sw=0.25 cpb=8f

* DECISION DECODE
* Gated with pab, so no switch is on outside pa. zb = not (pa and zero),
* zero = (dh or dl) and not (dh and dl), a bubble included.
xnd   nd   dh dl vdd vss sg13g2_nand2_1
xupa  upa  pab nd vdd vss sg13g2_nor2_1
xupb  upb  upa vdd vss sg13g2_inv_1
xdna  dna  pab dh dl vdd vss sg13g2_nor3_1
xdnb  dnb  dna vdd vss sg13g2_inv_1
xzn1  zb   dh  za1  vss sg13_lv_nmos w=0.74u l=0.13u      ; OAI211, three in series, about 0.2 ns into 6 fF
xzn2  zb   dl  za1  vss sg13_lv_nmos w=0.74u l=0.13u
xzn3  za1  pa  za2  vss sg13_lv_nmos w=0.74u l=0.13u
xzn4  za2  nd  vss  vss sg13_lv_nmos w=0.74u l=0.13u
xzp1  zb   dh  za3  vdd sg13_lv_pmos w=1.12u l=0.13u      ; two in series, as nor2_1
xzp2  za3  dl  vdd  vdd sg13_lv_pmos w=1.12u l=0.13u
xzp3  zb   pa  vdd  vdd sg13_lv_pmos w=0.74u l=0.13u
xzp4  zb   nd  vdd  vdd sg13_lv_pmos w=0.74u l=0.13u
xza   za   zb vdd vss sg13g2_inv_1

* SAMPLING CAPACITORS
xcsp sump bp cap_cmim w={wc*1u} l={wc*1u}
xcsn sumn bn cap_cmim w={wc*1u} l={wc*1u}
xcfp sump cfp cap_cmim w={wc*1u} l={wc*1u}
xcfn sumn cfn cap_cmim w={wc*1u} l={wc*1u}
xpbp bp vss cparasitic c={cpb}
xpbn bn vss cparasitic c={cpb}
xpfp cfp vss cparasitic c={cpb}
xpfn cfn vss cparasitic c={cpb}

* SAMPLING SWITCHES
xsp bp gp inp vss sg13_lv_nmos w=2u l=0.13u               ; 125 fF, boosted gate
xsn bn gn inn vss sg13_lv_nmos w=2u l=0.13u

* REFERENCES
xrpp bp upb vrefp vdd sg13_lv_pmos w=4u l=0.13u           ; passes 0.97 V with 0.97 V of drive
xrpn bp dna vrefn vss sg13_lv_nmos w=2u l=0.13u           ; passes 0.17 V
xrnp bn dnb vrefp vdd sg13_lv_pmos w=4u l=0.13u
xrnn bn upa vrefn vss sg13_lv_nmos w=2u l=0.13u
xzn  bp za bn vss sg13_lv_nmos w=2u l=1u                  ; mid-supply short, long device
xzp  bp zb bn vdd sg13_lv_pmos w=4u l=1u

* FEEDBACK SWITCH
xfbpn cfp pa  outp vss sg13_lv_nmos w={10u*sw} l=0.5u     ; full output swing through a long-device gate
xfbpp cfp pab outp vdd sg13_lv_pmos w={20u*sw} l=0.5u
xfbnn cfn pa  outn vss sg13_lv_nmos w={10u*sw} l=0.5u
xfbnp cfn pab outn vdd sg13_lv_pmos w={20u*sw} l=0.5u

* TOP PLATES
xtpp sump pse vcmi vss sg13_lv_nmos w=1u l=0.13u          ; passes 0.3 V
xtpn sumn pse vcmi vss sg13_lv_nmos w=1u l=0.13u
xpsp sump vss cparasitic c={2*cpb}
xpsn sumn vss cparasitic c={2*cpb}

* OUTPUT RESET
xorn outp ps  outn vss sg13_lv_nmos w=2u l=0.5u
xorp outp psb outn vdd sg13_lv_pmos w=4u l=0.5u
xpop outp vss cparasitic c=20f
xpon outn vss cparasitic c=20f
.ends mdac

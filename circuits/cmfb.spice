.subckt cmfb outp outn cmfb vcm vbias p1 p2 pd vdd vss

* SWITCH CONTROL
* The refresh capacitors sit on vcm and vbias whenever pd is high, so every capacitor in this cell
* is driven through power-down and is recharged to its nominal level while the bias settles.
* Every phase is low while pd is high, so share follows p2 alone; at power-down entry it may
* overlap charge for the phase generator's entry delay, which only joins what parking joins.
XG1 chargeb p1 pd vdd vss sg13g2_nor2_1
XG2 charge chargeb vdd vss sg13g2_inv_1
XG3 shareb p2 vdd vss sg13g2_inv_1
XG4 share shareb vdd vss sg13g2_inv_1
XG6 pdb pd vdd vss sg13g2_inv_1

* SENSE CAPACITORS
XCSP cmfb outp cap_cmim w=8.1u l=8.1u                   ; 100 fF, about 10 % of the stage-1 load
XCSN cmfb outn cap_cmim w=8.1u l=8.1u                   ; 100 fF, about 10 % of the stage-1 load

* REFRESH CAPACITORS
XCRP topp botp cap_cmim w=8.1u l=8.1u                   ; 100 fF, refresh to hold ratio 1, halves a common-mode error each period
XCRN topn botn cap_cmim w=8.1u l=8.1u                   ; as XCRP

* CHARGE TO VCM AND VBIAS
XN1 botp charge vcm vss sg13_lv_nmos w=2u l=0.5u        ; 8 kOhm um at 0.57 V slow cold, 0.2 ns with 50 fF
XP1 botp chargeb vcm vdd sg13_lv_pmos w=2u l=0.5u
XN2 botn charge vcm vss sg13_lv_nmos w=2u l=0.5u
XP2 botn chargeb vcm vdd sg13_lv_pmos w=2u l=0.5u
XN3 topp charge vbias vss sg13_lv_nmos w=1u l=0.5u      ; vbias can reach 0.45 V slow cold
XP3 topp chargeb vbias vdd sg13_lv_pmos w=1u l=0.5u
XN4 topn charge vbias vss sg13_lv_nmos w=1u l=0.5u
XP4 topn chargeb vbias vdd sg13_lv_pmos w=1u l=0.5u

* SHARE WITH THE SENSE CAPACITORS
XN5 botp share outp vss sg13_lv_nmos w=2u l=0.5u        ; output swings 0.17 to 0.97 V
XP5 botp shareb outp vdd sg13_lv_pmos w=2u l=0.5u
XN6 botn share outn vss sg13_lv_nmos w=2u l=0.5u
XP6 botn shareb outn vdd sg13_lv_pmos w=2u l=0.5u
XN7 topp share cmfb vss sg13_lv_nmos w=1u l=0.5u
XP7 topp shareb cmfb vdd sg13_lv_pmos w=1u l=0.5u
XN8 topn share cmfb vss sg13_lv_nmos w=1u l=0.5u
XP8 topn shareb cmfb vdd sg13_lv_pmos w=1u l=0.5u

* POWER-DOWN PARKING
XN9 outp pd vcm vss sg13_lv_nmos w=4u l=0.5u            ; 2 kOhm slow cold against the idle output stage
XP9 outp pdb vcm vdd sg13_lv_pmos w=4u l=0.5u
XN10 outn pd vcm vss sg13_lv_nmos w=4u l=0.5u
XP10 outn pdb vcm vdd sg13_lv_pmos w=4u l=0.5u
XN11 cmfb pd vbias vss sg13_lv_nmos w=1u l=0.5u
XP11 cmfb pdb vbias vdd sg13_lv_pmos w=1u l=0.5u

.ends cmfb

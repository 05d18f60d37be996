.subckt ota inp inn outp outn cmfb ib vbias vdd vss

* BIAS
XPB ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u              ; 5 uA diode, gm/ID 10 at L 0.5
XPN nbias ib vdd vdd sg13_lv_pmos w=1u l=0.5u           ; 2.5 uA to the load reference
XNB nbias nbias vss vss sg13_lv_nmos w=0.8u l=1u        ; one third of the stage-1 load
XPC ncasc ib vdd vdd sg13_lv_pmos w=1u l=0.5u           ; 2.5 uA to the cascode reference
XNC ncasc ncasc vss vss sg13_lv_nmos w=0.3u l=2u        ; weak diode, about 0.2 V above the load gate
XPR vbias ib vdd vdd sg13_lv_pmos w=1u l=0.5u           ; 2.5 uA to the CMFB replica
XNR vbias vbias vss vss sg13_lv_nmos w=0.5u l=1u        ; half of XNX, same density

* TAIL UNDER COMMON-MODE CONTROL
XNX control cmfb vss vss sg13_lv_nmos w=1u l=1u         ; 5 uA at the replica level, gm/ID 10
XPD control control vdd vdd sg13_lv_pmos w=2.5u l=0.5u  ; same density as XPB
XPT tail control vdd vdd sg13_lv_pmos w=7.5u l=0.5u     ; 15 uA, three times XPD

* INPUT PAIR AND CASCODED LOADS
XI1 x1p inp tail tail sg13_lv_pmos w=12u l=0.35u        ; gm/ID 18, gm/gds near 100
XI2 x1n inn tail tail sg13_lv_pmos w=12u l=0.35u        ; gm/ID 18, gm/gds near 100
XC1 x1p ncasc y1p vss sg13_lv_nmos w=2u l=0.5u          ; cascode, gm/ID 15
XC2 x1n ncasc y1n vss sg13_lv_nmos w=2u l=0.5u          ; cascode, gm/ID 15
XL1 y1p nbias vss vss sg13_lv_nmos w=2.4u l=1u          ; 7.5 uA, gm/ID 12 for noise
XL2 y1n nbias vss vss sg13_lv_nmos w=2.4u l=1u          ; 7.5 uA, gm/ID 12 for noise

* OUTPUT STAGE
XN2 outp x1p vss vss sg13_lv_nmos w=8u l=0.35u          ; 35 uA, gm/ID 14 leaves 0.17 V of swing
XN3 outn x1n vss vss sg13_lv_nmos w=8u l=0.35u          ; 35 uA, gm/ID 14 leaves 0.17 V of swing
XP2 outp ib vdd vdd sg13_lv_pmos w=14u l=0.5u           ; 35 uA, seven times XPB
XP3 outn ib vdd vdd sg13_lv_pmos w=14u l=0.5u           ; 35 uA, seven times XPB

* MILLER COMPENSATION
XRZ1 x1p zp vss rppd w=0.5u l=5u                        ; 2.7 kOhm, zero above the crossover
XRZ2 x1n zn vss rppd w=0.5u l=5u                        ; 2.7 kOhm, zero above the crossover
XCC1 outp zp cap_cmim w=9.6u l=9.6u                     ; 0.14 pF, beta*GBW 65 MHz at m=4
XCC2 outn zn cap_cmim w=9.6u l=9.6u                     ; 0.14 pF, beta*GBW 65 MHz at m=4

* WIRE LOADS
XW1 x1p vss cparasitic c=5f
XW2 x1n vss cparasitic c=5f
XW3 outp vss cparasitic c=8f
XW4 outn vss cparasitic c=8f
XW5 tail vss cparasitic c=4f
XW6 control vss cparasitic c=3f

.ends ota

.subckt ota inp inn outp outn cmfb ib vbias rst pd vdd vss

* BIAS
XPB ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2         ; 5 uA diode, gm/ID 13 so that XP2 keeps 0.17 V
XPN nbias ib vdd vdd sg13_lv_pmos w=2u l=0.5u           ; 2.5 uA to the load reference
XNB nbias nbias vss vss sg13_lv_nmos w=1.25u l=1u       ; one finger of XL1
XPC ncasc ib vdd vdd sg13_lv_pmos w=2u l=0.5u           ; 2.5 uA to the cascode reference
XNC ncasc ncasc vss vss sg13_lv_nmos w=0.3u l=2u        ; weak diode, load Vds about 0.2 V
XPR vbias ib vdd vdd sg13_lv_pmos w=2u l=0.5u           ; 2.5 uA to the CMFB replica
XNR vbias vbias vss vss sg13_lv_nmos w=0.5u l=1u        ; one finger of XNX

* TAIL
XNX control cmfb vss vss sg13_lv_nmos w=1u l=1u ng=2    ; 5 uA at the replica level, gm/ID 10
XPD control control vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; same fingers as XPB
XPT tail control vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3  ; 7.5 uA under common-mode control
XPF tail ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3       ; 7.5 uA fixed, halves the common-mode loop gain

* INPUT PAIR AND CASCODED LOADS
XI1 x1p inp tail tail sg13_lv_pmos w=17u l=0.5u ng=4    ; gm/ID 18, gm/gds near 140 for the mid-swing gain, fingers for a common centroid
XI2 x1n inn tail tail sg13_lv_pmos w=17u l=0.5u ng=4    ; gm/ID 18, gm/gds near 140 for the mid-swing gain, fingers for a common centroid
XC1 x1p ncasc y1p vss sg13_lv_nmos w=3u l=0.5u          ; gm/ID 16, Vdsat 0.13 V
XC2 x1n ncasc y1n vss sg13_lv_nmos w=3u l=0.5u          ; gm/ID 16, Vdsat 0.13 V
XL1 y1p nbias vss vss sg13_lv_nmos w=3.75u l=1u ng=3    ; 7.5 uA, gm/ID 14, Vdsat 0.14 V
XL2 y1n nbias vss vss sg13_lv_nmos w=3.75u l=1u ng=3    ; 7.5 uA, gm/ID 14, Vdsat 0.14 V

* OUTPUT STAGE
XN2 outp x1p vss vss sg13_lv_nmos w=6u l=0.35u          ; 35 uA, gm/ID 13, Vgs 0.4 V leaves room for the cascode
XN3 outn x1n vss vss sg13_lv_nmos w=6u l=0.35u          ; 35 uA, gm/ID 13, Vgs 0.4 V leaves room for the cascode
XP2 outp ib vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14     ; 35 uA, seven times XPB
XP3 outn ib vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14     ; 35 uA, seven times XPB

* POWER-DOWN
* The bias stops in power-down, and the tail then leaks enough into x1p and x1n
* to lift them to the supply, which turns the output NMOS fully on against the
* CMFB's parking switches. The PMOS mirror gates go to VDD and x1 to ground.
XPI pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; drives two small gates
XNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XPU ib pdb vdd vdd sg13_lv_pmos w=1u l=0.13u            ; minimum switch, the bias is off whenever pd is high
XPX control pdb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; minimum switch like XPU, XNX still leaks with cmfb parked at vbias
XDP x1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u          ; minimum switch, static in power-down
XDN x1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* RESET IN SAMPLING
* The top plates freeze the input pair's gate charge, which includes its gate-drain part, so the
* first-stage outputs are shorted until the stage's sampling phase ends. Otherwise the previous
* residue, still held on x1p and x1n, comes back as a memory of about 1.7 % in the next residue.
XRS x1p rst x1n vss sg13_lv_nmos w=1u l=0.5u            ; x1 sits near 0.4 V, long gate for a low threshold, 1 ns against the x1 load

* MILLER COMPENSATION
XRZ1 x1p zp vss rppd w=0.5u l=9.3u                      ; 5 kOhm, zero near the output pole
XRZ2 x1n zn vss rppd w=0.5u l=9.3u                      ; 5 kOhm, zero near the output pole
XCC1 outp zp cap_cmim w=8.5u l=8.5u                     ; 0.11 pF, beta*GBW above 50 MHz at m=4
XCC2 outn zn cap_cmim w=8.5u l=8.5u                     ; 0.11 pF, beta*GBW above 50 MHz at m=4

.ends ota

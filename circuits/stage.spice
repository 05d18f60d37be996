.subckt stage inp inn outp outn vrefp vrefn vcm vcmi ib dh dl
+ ps psb pse pseb pa pab pdk pd vdd vss wboot=2

* SAMPLING SWITCHES
xbootp inp cfp gp ps psb vdd vss bootstrap wsw={wboot*1u}
xbootn inn cfn gn ps psb vdd vss bootstrap wsw={wboot*1u}

* MDAC AND AMPLIFIER
xmdac inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl
+ ps psb pse pseb pa pab vdd vss mdac
xota sumn sump outp outn cmfb ib vbias ps pd vdd vss ota m=1
xcmfb outp outn cmfb vcm vbias pa ps pdk vdd vss cmfb

* SUB-ADC
xhigh inp inn vrefp vrefn ps psb pseb ps psb dh dhb vdd vss comparator
xlow  inp inn vrefp vrefn ps psb pseb psb ps dl dlb vdd vss comparator
.ends stage

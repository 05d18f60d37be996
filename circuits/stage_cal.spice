.subckt stage_cal inp inn outp outn vrefp vrefn vcm vcmi ib dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab pdk pd vdd vss wc=9.08 sw=1 scale=4 wboot=8

* SAMPLING SWITCHES
xbootp inp cfp gp ps psb vdd vss bootstrap wsw={wboot*1u}
xbootn inn cfn gn ps psb vdd vss bootstrap wsw={wboot*1u}

* MDAC AND AMPLIFIER
xmdac inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab vdd vss mdac_cal wc={wc} sw={sw}
xota sumn sump outp outn cmfb ib vbias ps pd vdd vss ota m={scale}
xcmfb outp outn cmfb vcm vbias pa ps pdk vdd vss cmfb

* SUB-ADC
xhigh inp inn vrefp vrefn ps psb pseb ps psb dh dhb vdd vss comparator
xlow  inp inn vrefp vrefn ps psb pseb psb ps dl dlb vdd vss comparator
.ends stage_cal

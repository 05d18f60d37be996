.subckt stage1 inp inn outp outn vrefp vrefn vcm vcmi ib dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab pdk pd vdd vss

* SAMPLING SWITCHES
xbootp inp cfp gp ps psb vdd vss bootstrap_s1
xbootn inn cfn gn ps psb vdd vss bootstrap_s1

* MDAC AND AMPLIFIER
xmdac inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab vdd vss mdac_s1
xota sumn sump outp outn cmfb ib vbias ps pd vdd vss ota m=4
xcmfb outp outn cmfb vcm vbias pa ps pdk vdd vss cmfb

* SUB-ADC
xhigh inp inn vrefp vrefn ps psb pseb ps psb dh dhb vdd vss comparator
xlow  inp inn vrefp vrefn ps psb pseb psb ps dl dlb vdd vss comparator
.ends stage1

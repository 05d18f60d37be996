stage-1 OTA loop gain, differential and common-mode loops broken

.option num_threads=1

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvcm vcm_source 0 0.57
rvcm vcm_source vcm 50
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 200

* BIAS CURRENT
* The bench current is mirrored by kit devices so that the ib pin sees a real sink and wire.
iref vdd mirror 20u
XMB1 mirror mirror 0 0 sg13_lv_nmos w=8u l=1u
XMB2 ib mirror 0 0 sg13_lv_nmos w=8u l=1u
XWB ib 0 cparasitic c=30f

* PHASES
* Port p1 of the cmfb takes the stage's amplification phase, which is the state held here.
vphase1 phase1_source 0 {vdd}
rphase1 phase1_source phase1 100
vphase2 phase2 0 0
vpd pd 0 0

* OTA AND CMFB
xota gate_n gate_p outp outn cmfb_in ib vbias 0 0 vdd 0 ota m=4
xcmfb outp outn cmfb_ret vcm vbias phase1 phase2 pd vdd 0 cmfb

* MDAC IN AMPLIFICATION
XCFP sum_p outp cap_cmim w=9.13u l=9.13u m=4
XCFN sum_n outn cap_cmim w=9.13u l=9.13u m=4
XCSP sum_p bottom_p cap_cmim w=9.13u l=9.13u m=4
XCSN sum_n bottom_n cap_cmim w=9.13u l=9.13u m=4
rswitch_p bottom_p vcm 600
rswitch_n bottom_n vcm 600
XTP sum_p 0 cparasitic c=60f
XTN sum_n 0 cparasitic c=60f
XBP bottom_p 0 cparasitic c=50f
XBN bottom_n 0 cparasitic c=50f

* STAGE-2 SAMPLING LOAD
XLP outp 0 cparasitic c=40f
XLN outn 0 cparasitic c=40f
rsample_p outp load_p 200
rsample_n outn load_n 200
XC2P load_top_p load_p cap_cmim w=6.45u l=6.45u m=8
XC2N load_top_n load_n cap_cmim w=6.45u l=6.45u m=8
rtop_p load_top_p vcmi 200
rtop_n load_top_n vcmi 200

* DIFFERENTIAL BREAK AT THE OTA INPUTS
* Middlebrook double injection: the sources carry no DC, so the operating point is the closed loop.
vreturn_p break_p sum_p dc 0 ac 0
vreturn_n break_n sum_n dc 0 ac 0
vforward_p break_p gate_p dc 0 ac 0
vforward_n break_n gate_n dc 0 ac 0
iinject_p 0 break_p dc 0 ac 0
iinject_n 0 break_n dc 0 ac 0

* COMMON-MODE BREAK AT THE CMFB NODE
vreturn_c break_c cmfb_ret dc 0 ac 0
vforward_c break_c cmfb_in dc 0 ac 0
iinject_c 0 break_c dc 0 ac 0

* UNIT CELL IN A LATER STAGE
* Stages 4 to 7 run the m=1 cell with 125 fF fragments and about 0.4 pF a side, broken the same way.
iref_unit vdd mirror_unit 5u
XMB3 mirror_unit mirror_unit 0 0 sg13_lv_nmos w=2u l=1u
XMB4 ib_unit mirror_unit 0 0 sg13_lv_nmos w=2u l=1u
XWBU ib_unit 0 cparasitic c=30f
xota_unit ugate_n ugate_p uout_p uout_n ucmfb_in ib_unit vbias_unit 0 0 vdd 0 ota m=1
xcmfb_unit uout_p uout_n ucmfb_ret vcm vbias_unit phase1 phase2 pd vdd 0 cmfb
XUCFP usum_p uout_p cap_cmim w=9.13u l=9.13u
XUCFN usum_n uout_n cap_cmim w=9.13u l=9.13u
XUCSP usum_p ubottom_p cap_cmim w=9.13u l=9.13u
XUCSN usum_n ubottom_n cap_cmim w=9.13u l=9.13u
rswitch_up ubottom_p vcm 1.2k
rswitch_un ubottom_n vcm 1.2k
XUTP usum_p 0 cparasitic c=20f
XUTN usum_n 0 cparasitic c=20f
XULP uout_p 0 cparasitic c=40f
XULN uout_n 0 cparasitic c=40f
rsample_up uout_p uload_p 400
rsample_un uout_n uload_n 400
XUC2P uload_top_p uload_p cap_cmim w=9.13u l=9.13u m=2
XUC2N uload_top_n uload_n cap_cmim w=9.13u l=9.13u m=2
rtop_up uload_top_p vcmi 400
rtop_un uload_top_n vcmi 400
vreturn_up ubreak_p usum_p dc 0 ac 0
vreturn_un ubreak_n usum_n dc 0 ac 0
vforward_up ubreak_p ugate_p dc 0 ac 0
vforward_un ubreak_n ugate_n dc 0 ac 0
iinject_up 0 ubreak_p dc 0 ac 0
iinject_un 0 ubreak_n dc 0 ac 0
vreturn_uc ubreak_c ucmfb_ret dc 0 ac 0
vforward_uc ubreak_c ucmfb_in dc 0 ac 0
iinject_uc 0 ubreak_c dc 0 ac 0

* DC PATHS FOR THE FLOATING NODES
* The summing nodes and the cmfb node hold charge in the real circuit and have no DC path.
* A 1 GH choke sets them, open above 100 Hz. The cmfb level stands for the charge balance
* that the refresh capacitors reach in steady state.
lsum_p sum_p vcmi 1G
lsum_n sum_n vcmi 1G
bcharge balance 0 v = v(vbias) + 0.5*(v(outp)+v(outn)) - v(vcm)
lcm balance break_c 1G
lsum_up usum_p vcmi 1G
lsum_un usum_n vcmi 1G
bcharge_unit ubalance 0 v = v(vbias_unit) + 0.5*(v(uout_p)+v(uout_n)) - v(vcm)
lcm_unit ubalance ubreak_c 1G

.control
op
let supply_ua = -1e6 * i(vsupply)
echo "output_cm_v = $&v(outp)"
echo "cmfb_v = $&v(cmfb_in)"
echo "vbias_v = $&v(vbias)"
echo "supply_ua = $&supply_ua"

* differential, voltage injection then current injection, both cells at once
alter @vforward_p[acmag] = 1
alter @vforward_n[acmag] = 1
alter @vforward_n[acphase] = 180
alter @vforward_up[acmag] = 1
alter @vforward_un[acmag] = 1
alter @vforward_un[acphase] = 180
ac dec 40 1e3 1e10
let tv = -(v(break_p) - v(break_n)) / (v(gate_p) - v(gate_n))
let utv = -(v(ubreak_p) - v(ubreak_n)) / (v(ugate_p) - v(ugate_n))
alter @vforward_p[acmag] = 0
alter @vforward_n[acmag] = 0
alter @vforward_up[acmag] = 0
alter @vforward_un[acmag] = 0
alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
alter @iinject_n[acphase] = 180
alter @iinject_up[acmag] = 1
alter @iinject_un[acmag] = 1
alter @iinject_un[acphase] = 180
ac dec 40 1e3 1e10
let ti = (i(vreturn_p) - i(vreturn_n)) / (i(vforward_p) - i(vforward_n))
let uti = (i(vreturn_up) - i(vreturn_un)) / (i(vforward_up) - i(vforward_un))
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let utdm = (ac1.utv * uti - 1) / (ac1.utv + uti + 2)
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0
alter @iinject_up[acmag] = 0
alter @iinject_un[acmag] = 0

* common mode at the cmfb node
alter @vforward_c[acmag] = 1
alter @vforward_uc[acmag] = 1
ac dec 40 1e3 1e10
let tvc = -v(break_c) / v(cmfb_in)
let utvc = -v(ubreak_c) / v(ucmfb_in)
alter @vforward_c[acmag] = 0
alter @vforward_uc[acmag] = 0
alter @iinject_c[acmag] = 1
alter @iinject_uc[acmag] = 1
ac dec 40 1e3 1e10
let tic = i(vreturn_c) / i(vforward_c)
let utic = i(vreturn_uc) / i(vforward_uc)
let tcm = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let utcm = (ac3.utvc * utic - 1) / (ac3.utvc + utic + 2)

* margins
* The margin is 180 minus the wrapped phase lag at the crossing. The common-mode return ratio can start
* near -180 deg, because the output common mode also reaches the inputs through Cf and the tail.
let dm_db = db(ac2.tdm)
let dm_phase = 180 / pi * ph(ac2.tdm)
let unit_db = db(ac2.utdm)
let unit_phase = 180 / pi * ph(ac2.utdm)
let cm_db = db(tcm)
let cm_phase = 180 / pi * ph(tcm)
let unit_cm_db = db(utcm)
let unit_cm_phase = 180 / pi * ph(utcm)

* A loop that never crosses 0 dB prints no margin and ends the run with an error.
let dm_ugf = 0
let cm_ugf = 0
let unit_ugf = 0
let unit_cm_ugf = 0
meas ac dm_ugf when dm_db=0 fall=last
meas ac cm_ugf when cm_db=0 fall=last
meas ac unit_ugf when unit_db=0 fall=last
meas ac unit_cm_ugf when unit_cm_db=0 fall=last
meas ac dm_lf find dm_db at=1e3
meas ac unit_lf find unit_db at=1e3
if dm_ugf > 0
  meas ac dm_cross find dm_phase at=dm_ugf
  let pm = 180 - abs(dm_cross)
  let dm_ugf_mhz = dm_ugf / 1e6
  echo "pm_deg = $&pm"
  echo "dm_ugf_mhz = $&dm_ugf_mhz"
  echo "dm_lf_gain_db = $&dm_lf"
else
  echo "differential loop gain never crosses 0 dB"
end
if cm_ugf > 0
  meas ac cm_cross find cm_phase at=cm_ugf
  let cm_pm = 180 - abs(cm_cross)
  let cm_ugf_mhz = cm_ugf / 1e6
  echo "cm_pm_deg = $&cm_pm"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
else
  echo "common-mode loop gain never crosses 0 dB"
end
if unit_ugf > 0
  meas ac unit_cross find unit_phase at=unit_ugf
  let unit_pm = 180 - abs(unit_cross)
  let unit_ugf_mhz = unit_ugf / 1e6
  echo "unit_pm_deg = $&unit_pm"
  echo "unit_ugf_mhz = $&unit_ugf_mhz"
  echo "unit_lf_gain_db = $&unit_lf"
else
  echo "unit-cell loop gain never crosses 0 dB"
end
if unit_cm_ugf > 0
  meas ac unit_cm_cross find unit_cm_phase at=unit_cm_ugf
  let unit_cm_pm = 180 - abs(unit_cm_cross)
  echo "unit_cm_pm_deg = $&unit_cm_pm"
else
  echo "unit-cell common-mode loop gain never crosses 0 dB"
end
if dm_ugf <= 0 | cm_ugf <= 0 | unit_ugf <= 0 | unit_cm_ugf <= 0
  quit 1
end
.endc

.end

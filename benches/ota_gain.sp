OTA open-loop DC gain at mid and edge swing, and stage-1 slew rate

.option num_threads=1

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vvcm vcm_source 0 0.57
rvcm vcm_source vcm 50
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 200

* BIAS CURRENTS
iref4 vdd mirror4 20u
XMB1 mirror4 mirror4 0 0 sg13_lv_nmos w=8u l=1u
XMB2 ib4 mirror4 0 0 sg13_lv_nmos w=8u l=1u
iref1 vdd mirror1 5u
XMB3 mirror1 mirror1 0 0 sg13_lv_nmos w=2u l=1u
XMB4 ib1 mirror1 0 0 sg13_lv_nmos w=2u l=1u
iref_slew vdd mirror_slew 20u
XMB5 mirror_slew mirror_slew 0 0 sg13_lv_nmos w=8u l=1u
XMB6 ib_slew mirror_slew 0 0 sg13_lv_nmos w=8u l=1u
XWB1 ib4 0 cparasitic c=30f
XWB2 ib1 0 cparasitic c=30f
XWB3 ib_slew 0 cparasitic c=30f

* DIFFERENTIAL INPUT ABOUT VCMI
vdiff diff 0 0
ein_p in_p_source vcmi diff 0 0.5
ein_n in_n_source vcmi diff 0 -0.5
rin_p in_p_source in_p 100
rin_n in_n_source in_n 100

* OPEN-LOOP CELLS
* The cmfb level is set to the charge balance that the switched-capacitor CMFB reaches in steady state.
xota4 in_p in_n out4_p out4_n cmfb4 ib4 vbias4 0 0 vdd 0 ota m=4
bcm4 cmfb4 0 v = v(vbias4) + 0.5*(v(out4_p)+v(out4_n)) - v(vcm)
XL4P out4_p 0 cparasitic c=0.95p
XL4N out4_n 0 cparasitic c=0.95p
xota1 in_p in_n out1_p out1_n cmfb1 ib1 vbias1 0 0 vdd 0 ota m=1
bcm1 cmfb1 0 v = v(vbias1) + 0.5*(v(out1_p)+v(out1_n)) - v(vcm)
XL1P out1_p 0 cparasitic c=0.4p
XL1N out1_n 0 cparasitic c=0.4p

* STAGE-1 LOOP FOR SLEW
* Port p1 of the cmfb takes the stage's amplification phase, held high here.
vphase1 phase1_source 0 {vdd}
rphase1 phase1_source phase1 100
vphase2 phase2 0 0
vpd pd 0 0
xota_slew sum_n sum_p slew_p slew_n cmfb_slew ib_slew vbias_slew 0 0 vdd 0 ota m=4
xcmfb_slew slew_p slew_n cmfb_slew vcm vbias_slew phase1 phase2 pd vdd 0 cmfb
XCFP sum_p slew_p cap_cmim w=9.13u l=9.13u m=4
XCFN sum_n slew_n cap_cmim w=9.13u l=9.13u m=4
XCSP sum_p bottom_p cap_cmim w=9.13u l=9.13u m=4
XCSN sum_n bottom_n cap_cmim w=9.13u l=9.13u m=4
XTP sum_p 0 cparasitic c=60f
XTN sum_n 0 cparasitic c=60f
XSP slew_p 0 cparasitic c=40f
XSN slew_n 0 cparasitic c=40f
rsample_p slew_p load_p 200
rsample_n slew_n load_n 200
XC2P load_top_p load_p cap_cmim w=6.45u l=6.45u m=8
XC2N load_top_n load_n cap_cmim w=6.45u l=6.45u m=8
rtop_p load_top_p vcmi 200
rtop_n load_top_n vcmi 200

* Bottom plates step by a full-scale 0.4 V a side through a switch-like resistance.
vstep_p step_p 0 pwl(0 0.57 2n 0.57 2.2n 0.17)
vstep_n step_n 0 pwl(0 0.57 2n 0.57 2.2n 0.97)
rswitch_p step_p bottom_p 600
rswitch_n step_n bottom_n 600

* DC PATHS FOR THE FLOATING NODES
lsum_p sum_p vcmi 1G
lsum_n sum_n vcmi 1G
bcharge balance 0 v = v(vbias_slew) + 0.5*(v(slew_p)+v(slew_n)) - v(vcm)
lcm balance cmfb_slew 1G

.control
* open-loop transfer, gain taken where each output sits at mid swing and 0.4 V either side
dc vdiff -4m 4m 2u
let out4 = v(out4_p) - v(out4_n)
let out1 = v(out1_p) - v(out1_n)
let gain4 = abs(deriv(out4))
let gain1 = abs(deriv(out1))
meas dc g4_mid find gain4 when out4=0
meas dc g4_hi find gain4 when out4=0.8
meas dc g4_lo find gain4 when out4=-0.8
meas dc g1_mid find gain1 when out1=0
meas dc g1_hi find gain1 when out1=0.8
meas dc g1_lo find gain1 when out1=-0.8
let stage1_gain_mid_db = db(g4_mid)
let stage1_gain_edge_db = db(min(g4_hi, g4_lo))
let unit_gain_mid_db = db(g1_mid)
let unit_gain_edge_db = db(min(g1_hi, g1_lo))
let gain_mid_db = min(stage1_gain_mid_db, unit_gain_mid_db)
let gain_edge_db = min(stage1_gain_edge_db, unit_gain_edge_db)
echo "stage1_gain_mid_db = $&stage1_gain_mid_db"
echo "stage1_gain_edge_db = $&stage1_gain_edge_db"
echo "unit_gain_mid_db = $&unit_gain_mid_db"
echo "unit_gain_edge_db = $&unit_gain_edge_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_edge_db = $&gain_edge_db"

* full-scale step in the stage-1 loop, slowest edge of either side
tran 10p 40n
let rate_p = deriv(v(slew_p)) / 1e6
let rate_n = -deriv(v(slew_n)) / 1e6
meas tran rise_vus max rate_p from=2n to=30n
meas tran fall_vus max rate_n from=2n to=30n
let slew_vus = min(rise_vus, fall_vus)
echo "slew_vus = $&slew_vus"
.endc

.end

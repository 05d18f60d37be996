stage-1 MDAC charge-transfer gain with an ideal amplifier
.option num_threads=1
.include $ROOT/circuits/mdac_s1.spice

* SUPPLY, REFERENCES AND LEVELS
vsupply vdd 0 {vdd}
vvrefp vrefp 0 0.97
vvrefn vrefn 0 0.17
vvcmi vcmi 0 0.3
vdh dh 0 {vdd}
vdl dl 0 0
vq q 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vpol pol 0 0

* PHASES
* Two periods of 98 ns: sampling on ps for 48 ns, with pse falling 0.5 ns before it, then a 1 ns gap and
* amplification on pa for 48 ns.
vps ps 0 pwl(0 {vdd} 48n {vdd} 48.1n 0 98n 0 98.1n {vdd} 146n {vdd} 146.1n 0)
vpsb psb 0 pwl(0 0 48n 0 48.1n {vdd} 98n {vdd} 98.1n 0 146n 0 146.1n {vdd})
vpse pse 0 pwl(0 {vdd} 47.5n {vdd} 47.6n 0 98n 0 98.1n {vdd} 145.5n {vdd} 145.6n 0)
vpseb pseb 0 pwl(0 0 47.5n 0 47.6n {vdd} 98n {vdd} 98.1n 0 145.5n 0 145.6n {vdd})
vpa pa 0 pwl(0 0 49n 0 49.1n {vdd} 97n {vdd} 97.1n 0 147n 0 147.1n {vdd} 195n {vdd} 195.1n 0)
vpab pab 0 pwl(0 {vdd} 49n {vdd} 49.1n 0 97n 0 97.1n {vdd} 147n {vdd} 147.1n 0 195n 0 195.1n {vdd})

* INPUT
* +150 mV then -150 mV differential, both in the middle decision region, through 25 ohm
vinp inp_source 0 pwl(0 0.645 70n 0.645 70.1n 0.495)
vinn inn_source 0 pwl(0 0.495 70n 0.495 70.1n 0.645)
rinp inp_source inp 25
rinn inn_source inn 25

* SAMPLING GATES
* Each boosted gate is its side's input plus the supply while ps is high, as the bootstrap switch gives.
bgp gp 0 v = v(ps) * (v(inp) + {vdd}) / {vdd}
bgn gn 0 v = v(ps) * (v(inn) + {vdd}) / {vdd}
xbsp cfp gp inp 0 sg13_lv_nmos w=8u l=0.13u
xbsn cfn gn inn 0 sg13_lv_nmos w=8u l=0.13u

* AMPLIFIER
* DC gain 1e5 and one pole, with a unity-gain frequency near 1.6 GHz. The tanh keeps the outputs within
* 0.6 V of their 0.57 V common mode while the summing nodes float between pse and pa.
gamp 0 amp sumn sump 0.1
ramp amp 0 1meg
camp amp 0 10p
bop outp 0 v = 0.57 + 0.6 * tanh(v(amp) / 1.2)
bon outn 0 v = 0.57 - 0.6 * tanh(v(amp) / 1.2)

xdut inp inn gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi dh dl q sel0 sel1 pol
+ ps psb pse pseb pa pab vdd 0 mdac_s1

.control
save v(outp) v(outn) v(inp) v(inn)
tran 20p 196n
meas tran outp1 find v(outp) at=96n
meas tran outn1 find v(outn) at=96n
meas tran outp2 find v(outp) at=194n
meas tran outn2 find v(outn) at=194n
let gain = ((outp1 - outn1) - (outp2 - outn2)) / 0.3
let offset_mv = ((outp1 - outn1) + (outp2 - outn2)) / 2 * 1000
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end

.subckt arrpipe vdd vss inp inn vrefp vrefn vcm clk pd q1 q2 q3 sel1a sel1b sel2a sel2b sel3a sel3b
+ pol1 pol2 pol3 d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l f1 f2 f3

* TIMING AND BIAS
xphases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 pdk pdkb vdd vss phases
xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdd vss bias

* CALIBRATED STAGES
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi ib1 d1h d1l q1 sel1a sel1b pol1
+ p1 p1b p1e p1eb p2 p2b pdk pd vdd vss stage1
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi ib2 d2h d2l q2 sel2a sel2b pol2
+ p2 p2b p2e p2eb p1 p1b pdk pd vdd vss stage_cal wc=6.40 sw=0.5 scale=2 wboot=4
xs3 o2p o2n o3p o3n vrefp vrefn vcm vcmi ib3 d3h d3l q3 sel3a sel3b pol3
+ p1 p1b p1e p1eb p2 p2b pdk pd vdd vss stage_cal wc=6.40 sw=0.5 scale=2 wboot=4

* PLAIN STAGES
xs4 o3p o3n o4p o4n vrefp vrefn vcm vcmi ib4 d4h d4l p2 p2b p2e p2eb p1 p1b pdk pd vdd vss stage
xs5 o4p o4n o5p o5n vrefp vrefn vcm vcmi ib5 d5h d5l p1 p1b p1e p1eb p2 p2b pdk pd vdd vss stage
xs6 o5p o5n o6p o6n vrefp vrefn vcm vcmi ib6 d6h d6l p2 p2b p2e p2eb p1 p1b pdk pd vdd vss stage
xs7 o6p o6n o7p o7n vrefp vrefn vcm vcmi ib7 d7h d7l p1 p1b p1e p1eb p2 p2b pdk pd vdd vss stage
xs8 o7p o7n o8p o8n vrefp vrefn vcm vcmi ib8 d8h d8l p2 p2b p2e p2eb p1 p1b pdk pd vdd vss stage

* FLASH
xflash o8p o8n vrefp vrefn f1 f2 f3 p1 p1b p1eb vdd vss flash

* DECOUPLING
* Each reference sees the stage-1 fragments switch every period, so it has its own on-chip capacitance.
xdrp vrefp vss cap_cmim w=60u l=60u m=4                   ; 22 pF, 0.2 pC a period moves it under 10 uV
xdrn vrefn vss cap_cmim w=60u l=60u m=4                   ; 22 pF
xdcm vcm vss cap_cmim w=60u l=60u m=2                     ; 11 pF, parking and CMFB refresh charge
xdvd vdd vss cap_cmim w=60u l=60u m=8                     ; 43 pF supply decoupling
.ends arrpipe

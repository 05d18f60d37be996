.subckt bootstrap_s1 in out gate clk clkb vdd vss

* SAMPLING SWITCH
XMS out gate in vss sg13_lv_nmos w=8u l=0.13u ng=4 ; four 2 um fingers as drawn, 0.5 pF lags a full-scale 4.84 MHz sine by 1.4 mV at ss, nearly all delay

* BOOST CAPACITOR
XCb top bot cap_cmim w=11.31u l=11.31u           ; 192 fF, several times the gate load with four fragments
XM1 bot gate in vss sg13_lv_nmos w=1u l=0.13u    ; lifts the bottom plate to the input
XM2 bot clkb vss vss sg13_lv_nmos w=1u l=0.13u   ; discharges the bottom plate while off
XM3 vdd gate top top sg13_lv_pmos w=0.8u l=0.13u ; recharges the plate while off, well on the boost node

* GATE DRIVE
XM4 gate x top top sg13_lv_pmos w=1.6u l=0.13u   ; passes the boost to the gate, well on the boost node
XM5 x gate bot vss sg13_lv_nmos w=0.5u l=0.13u   ; holds the PMOS gate at the input, so Vgs stays at VDD
XM6 x clk bot vss sg13_hv_nmos w=1u l=0.45u      ; thick oxide, the plate dips below ground while the gate charges
XM7 x clk vdd vdd sg13_hv_pmos w=1u l=0.45u      ; thick oxide, as XM6
XM8 pd clkb vss vss sg13_lv_nmos w=0.8u l=0.13u  ; discharges the gate
XM9 gate vdd pd vss sg13_hv_nmos w=0.8u l=0.45u  ; thick oxide, keeps the boosted gate off the discharge device
.ends bootstrap_s1

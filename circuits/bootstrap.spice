.subckt bootstrap in out gate clk clkb vdd vss wsw=60u

* SAMPLING SWITCH
XMS out gate in vss sg13_lv_nmos w={wsw} l=0.13u ng={max(1,floor(wsw/5u))} ; 23 ohm at ss cold, 0.5 pF tracks 4.88 MHz within 0.15 mV

* BOOST CAPACITOR
XCb top bot cap_cmim w={sqrt(wsw*16e-6)} l={sqrt(wsw*16e-6)} ; 24 fF per um of switch, several times the gate load with four fragments
XM1 bot gate in vss sg13_lv_nmos w={wsw/8} l=0.13u ; lifts the bottom plate to the input
XM2 bot clkb vss vss sg13_lv_nmos w={wsw/8} l=0.13u ; discharges the bottom plate while off
XM3 vdd gate top top sg13_lv_pmos w={wsw/10} l=0.13u ; recharges the plate while off, well on the boost node

* GATE DRIVE
XM4 gate x top top sg13_lv_pmos w={wsw/5} l=0.13u  ; passes the boost to the gate, well on the boost node
XM5 x gate bot vss sg13_lv_nmos w=0.5u l=0.13u     ; holds the PMOS gate at the input, so Vgs stays at VDD
XM6 x clk bot vss sg13_hv_nmos w=1u l=0.45u       ; thick oxide, the plate dips below ground while the gate charges
XM7 x clk vdd vdd sg13_hv_pmos w=1u l=0.45u       ; thick oxide, as XM6
XM8 pd clkb vss vss sg13_lv_nmos w={wsw/10} l=0.13u ; discharges the gate
XM9 gate vdd pd vss sg13_hv_nmos w={wsw/10} l=0.45u ; thick oxide, keeps the boosted gate off the discharge device

* WIRE AND PLATE LOADS
XWt top vss cparasitic c={wsw*0.25e-9}
XWb bot vss cparasitic c={wsw*1.5e-9}
XWg gate vss cparasitic c={wsw*0.5e-9}
XWx x vss cparasitic c=1f
.ends bootstrap

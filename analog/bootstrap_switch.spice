.subckt bootstrap_switch vin vout vopp track vdd vss

* SAMPLING DEVICES
XMsample vin gate vout vss sg13_lv_nmos w=1.1u l=0.13u ad=0.319p as=0.319p pd=2.78u ps=2.78u ; 12 tau into 2.9 pF in 62.5 ns at slow_cold, narrow for hold leakage
XMdummy vout vss vopp vss sg13_lv_nmos w=1.1u l=0.13u ad=0.319p as=0.319p pd=2.78u ps=2.78u ; same as the switch so that hold leakage is common mode

* BOOST CAPACITOR
XCboost boost bottom cap_cmim w=12u l=12u ; 216 fF, so the gate keeps most of vdd, which slow_cold tracking needs
XMcharge vdd gate boost boost sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; charges the capacitor to vdd during hold
XMbottom bottom release vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; grounds the lower plate during hold
XMinput vin gate bottom vss sg13_lv_nmos w=0.15u l=5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; long, so the lower plate lags the top plate after a step and Vgs stays below 1.65 V at ss, 1.32 V

* GATE SWITCHING
XMgate gate pgate boost boost sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; connects the capacitor to the switch gate
XMpgateup pgate track vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; holds the pass gate off during hold
XMpgatedown pgate track bottom vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; starts the turn-on from the grounded lower plate
XMpgatefollow pgate gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; keeps the pass gate at vin so its Vgs stays at vdd
XMprotect gate vdd clamp vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; limits Vds of the pull-down when the gate is boosted
XMgateoff clamp trackb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; turns the switch off at the sampling instant

* TRACK INVERTER
XMinvp trackb track vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; weaker than the release path, so the clamp node falls no faster than the gate
XMinvn trackb track vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; fast enough to open the switch within 100 ps

* LOWER-PLATE RELEASE
* The lower plate is let go only after the gate has taken its charge from the capacitor, because
* a floating plate is pushed about 0.35 V below ground at fast_hot when it is let go at once.
XMreleasep release track vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; grounds the plate at once when track falls
XMreleasen release track vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; slow fall, lets the plate go a few hundred ps late

* WIRES
Cgate gate vss 1f ; wire estimate
Crelease release vss 0.5f ; wire estimate
Cboost boost vss 1f ; wire estimate
Cbottom bottom vss 1f ; wire estimate
Cout vout vss 2f ; wire estimate

.ends bootstrap_switch

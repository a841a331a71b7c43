.subckt cdac_comp in out vin late vref vdd vss

* INPUT SWITCH
* Bootstrapped like the sampling switches, because a transmission gate has a dead band near
* mid-rail at slow_cold (vtn + |vtp| above 1.08 V) and would lag a fast input there. Its dummy
* sits across its own channel, always off. Its charge injection lands on botc alone, which the
* driver then overwrites, so it never reaches the top plate.
Xswitch vin out vin late vdd vss bootstrap_switch

* ENABLE
* The driver is enabled only while late and its delayed copy are both low, so it lets go of
* botc at once when tracking starts and drives it one delay gate after the switch has opened.
Xlate_inverter lateb late vdd vss sg13g2_inv_1
Xenable_delay lateb_delayed lateb vdd vss sg13g2_dlygate4sd3_1
Xenable_gate enable lateb lateb_delayed vdd vss sg13g2_and2_1
Xenable_inverter enableb enable vdd vss sg13g2_inv_1

* THREE-STATE DRIVER
XMup_in up in vref vref sg13_lv_pmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u ; two in series, each about twice a plain driver for 23 units
XMup_enable out enableb up vref sg13_lv_pmos w=1.4u l=0.13u ad=0.406p as=0.406p pd=3.38u ps=3.38u ; two in series, each about twice a plain driver for 23 units
XMdown_enable out enable down vss sg13_lv_nmos w=0.56u l=0.13u ad=0.1624p as=0.1624p pd=1.7u ps=1.7u ; two in series, each about twice a plain driver for 23 units
XMdown_in down in vss vss sg13_lv_nmos w=0.56u l=0.13u ad=0.1624p as=0.1624p pd=1.7u ps=1.7u ; two in series, each about twice a plain driver for 23 units

* WIRES
Cup up vss 0.5f ; wire estimate
Cdown down vss 0.5f ; wire estimate
.ends cdac_comp

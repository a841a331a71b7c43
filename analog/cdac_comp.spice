.subckt cdac_comp in out vin late vref vdd vss

* INPUT SWITCH
* A transmission gate, because the group follows inputs from 0 to 1 V. Its charge injection lands
* on botc alone, which the driver then overwrites, so it never reaches the top plate.
XMpass_n vin late out vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 10 units settle to 0 V across in well under 1 ns
XMpass_p vin lateb out vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; carries the upper half of the input range
Xlate_inverter lateb late vdd vss sg13g2_inv_1

* ENABLE
* The driver waits one delay gate after the switch opens, so the two never conduct together.
Xenable_delay enable lateb vdd vss sg13g2_dlygate4sd3_1
Xenable_inverter enableb enable vdd vss sg13g2_inv_1

* THREE-STATE DRIVER
XMup_in up in vref vref sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; two in series, each about twice a plain driver for 12 units
XMup_enable out enableb up vref sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; two in series, each about twice a plain driver for 12 units
XMdown_enable out enable down vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u ; two in series, each about twice a plain driver for 12 units
XMdown_in down in vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1218p as=0.1218p pd=1.42u ps=1.42u ; two in series, each about twice a plain driver for 12 units

* WIRES
Cup up vss 0.5f ; wire estimate
Cdown down vss 0.5f ; wire estimate
.ends cdac_comp
